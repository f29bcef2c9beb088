* Three-state buffer of ideal parts with the ports of sky130_fd_sc_hd__ebufn_2,
* for the disable arc. Each half of the driver is a conductance of 1 kohm
* scaled by its own control, a copy of TE_B's complement through an RC:
* 20 ps for the pull-up, which A high turns on, and 70 ps for the pull-down,
* which A low turns on. A held output's current dies away with its control.
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
Eenable enable VGND VPWR TE_B 1
Rup enable up 10k
Cup up VGND 2f
Rdown enable down 10k
Cdown down VGND 7f
Bup VPWR Z I = v(A, VGND) / v(VPWR, VGND) * v(up, VGND) / v(VPWR, VGND) * v(VPWR, Z) / 1k
Bdown Z VGND I = v(VPWR, A) / v(VPWR, VGND) * v(down, VGND) / v(VPWR, VGND) * v(Z, VGND) / 1k
Cpin Z VGND 2f
.ends
