* fa_2 carry stage whose stack device has l=0, which doubling leaves as it is
.subckt sky130_fd_sc_hd__fa_2 A B CIN VGND VNB VPB VPWR COUT SUM
X0 COUT carry VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 COUT carry VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 carry B middle VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0
X3 middle A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
