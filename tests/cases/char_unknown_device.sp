* dipsel__plat_1 with a device letter the reader does not know
.subckt dipsel__plat_1 D PULSE VGND VNB VPB VPWR Q
X12 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
L0 s d_b 1n
.ends
