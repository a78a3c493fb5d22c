* dipsel__plat_1 with a transistor of three nodes
.subckt dipsel__plat_1 D PULSE VGND VNB VPB VPWR Q
X12 Q s VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X13 fp s_b sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ends
