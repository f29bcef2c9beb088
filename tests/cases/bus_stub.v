// A buffered driver onto a stub of bus with one receiver, for OpenSTA's
// timing of a path through ebufn_2 Z
module bus_stub (
    input  a,
    input  te_b,
    output z
);
    wire x;

    sky130_fd_sc_hd__buf_1 source (.A(a), .X(x));
    sky130_fd_sc_hd__ebufn_2 driver (.A(x), .TE_B(te_b), .Z(z));
    sky130_fd_sc_hd__buf_1 receiver (.A(z), .X());
endmodule
