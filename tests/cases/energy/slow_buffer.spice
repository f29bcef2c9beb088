* Buffer of ideal parts with the ports of sky130_fd_sc_hd__buf_1. X follows A
* through 1 kohm with 2 fF on it. While A is high, an inner node charges from
* VPWR through 100 kohm onto 100 fF (10 ns) and 3.6 Mohm draws 0.5 uA from
* VPWR. While A is low, the inner node is emptied to VGND and nothing leaks.
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
Einverse inverse VGND VPWR A 1
Sup VPWR X A VGND switch
Sdown X VGND inverse VGND switch
Cpin X VGND 2f
Scharge VPWR charge A VGND ideal
Rslow charge slow 100k
Cslow slow VGND 100f
Sempty slow VGND inverse VGND switch
Sleak VPWR leak A VGND ideal
Rleak leak VGND 3.6meg
.model switch sw vt=0.9 vh=0 ron=1k roff=1e15
.model ideal sw vt=0.9 vh=0 ron=1m roff=1e15
.ends
