* fa_2 carry stage where B reaches VGND directly and A reaches it through CIN
.subckt sky130_fd_sc_hd__fa_2 A B CIN VGND VNB VPB VPWR COUT SUM
X0 COUT carry VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 COUT carry VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 carry B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 carry A middle VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 middle CIN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 middle B VPWR VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
