* dipsel__plat_1 without its .ends
.subckt dipsel__plat_1 D PULSE VGND VNB VPB VPWR Q
X0 Q PULSE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
