// One full adder between ports, for its power in OpenSTA
module fa2_power (
    input  a,
    input  b,
    input  cin,
    output sum,
    output cout
);
    sky130_fd_sc_hd__fa_2 adder (.A(a), .B(b), .CIN(cin), .SUM(sum), .COUT(cout));
endmodule
