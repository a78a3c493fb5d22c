.SUBCKT devices_hvt_w042_l050 A Y VPWR VPB
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.5
.ENDS
