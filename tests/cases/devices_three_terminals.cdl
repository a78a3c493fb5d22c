.SUBCKT devices_three_terminals A Y VGND VNB VPB VPWR
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN0 Y A VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
