// Two three-state drivers and one receiver on a light bus, the driver
// enabled through a nand, for OpenSTA's timing of a path through TE_B
module enable_bus (
    input  a,
    input  b,
    input  data,
    input  other_data,
    input  other_te_b,
    output z
);
    wire enable_b;

    sky130_fd_sc_hd__nand2_1 gate (.A(a), .B(b), .Y(enable_b));
    sky130_fd_sc_hd__ebufn_2 driver (.A(data), .TE_B(enable_b), .Z(z));
    sky130_fd_sc_hd__ebufn_2 other (.A(other_data), .TE_B(other_te_b), .Z(z));
    sky130_fd_sc_hd__buf_1 receiver (.A(z), .X());
endmodule
