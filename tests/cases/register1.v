// One flip-flop: no cell of the first library can hold it, so mapping must fail
module register1 (
    input      clk,
    input      d,
    output reg q
);
    always @(posedge clk) q <= d;
endmodule
