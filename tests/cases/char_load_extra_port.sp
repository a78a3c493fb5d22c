* A latch with one port more than the rated load ties
.subckt dipsel__plat_1 D PULSE VGND VNB VPB VPWR Q SE
X0 Q D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
X1 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
X2 Q SE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
