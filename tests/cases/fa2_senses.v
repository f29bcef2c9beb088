// One full adder between ports, for timing both senses of its SUM arcs
module fa2_senses (
    input  a,
    input  b,
    input  cin,
    output sum,
    output cout
);
    sky130_fd_sc_hd__fa_2 adder (.A(a), .B(b), .CIN(cin), .SUM(sum), .COUT(cout));
endmodule
