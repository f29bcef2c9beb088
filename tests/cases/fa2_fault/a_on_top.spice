* fa_2 carry stage with A next to the carry node, drain and source swapped
.subckt sky130_fd_sc_hd__fa_2 A B CIN VGND VNB VPB VPWR COUT SUM
X0 VGND B middle VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 middle A carry VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
X2 VPWR carry COUT VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 VGND carry COUT VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X4 lower CIN carry VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 lower A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 VGND B lower VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 carry VGND 0.2f
.ends
