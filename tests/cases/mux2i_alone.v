// One inverting mux between ports, for OpenSTA's timing of the cell alone
module mux2i_alone (
    input  a0,
    input  a1,
    input  s,
    output y
);
    sky130_fd_sc_hd__mux2i_1 mux (.A0(a0), .A1(a1), .S(s), .Y(y));
endmodule
