// 4-bit accumulator with a synchronous clear, mapped onto each Liberty we write
module accumulator4 (
    input            clk,
    input            clear,
    input      [3:0] in,
    output reg [3:0] sum
);
    always @(posedge clk)
        if (clear)
            sum <= 4'd0;
        else
            sum <= sum + in;
endmodule
