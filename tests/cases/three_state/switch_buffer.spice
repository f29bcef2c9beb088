* Three-state buffer of ideal parts with the ports of sky130_fd_sc_hd__ebufn_2:
* Z follows A through 1 kohm while TE_B is low, and floats with 2 fF on it
* while TE_B is high.
.subckt sky130_fd_sc_hd__ebufn_2 A TE_B VGND VNB VPB VPWR Z
Edrive drive VGND A VGND 1
Eenable enable VGND VPWR TE_B 1
Sdriver drive Z enable VGND driver
Cpin Z VGND 2f
.model driver sw vt=0.9 vh=0 ron=1k roff=1e15
.ends
