// One full adder between ports, for OpenSTA's timing and power of the cell alone
module fa2_alone (
    input  a,
    input  b,
    input  cin,
    output sum,
    output cout
);
    sky130_fd_sc_hd__fa_2 adder (.A(a), .B(b), .CIN(cin), .SUM(sum), .COUT(cout));
endmodule
