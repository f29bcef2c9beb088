// One flip-flop with an asynchronous reset: no cell of our libraries holds it, so mapping must fail
module register_reset1 (
    input      clk,
    input      reset_n,
    input      d,
    output reg q
);
    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            q <= 1'b0;
        else
            q <= d;
endmodule
