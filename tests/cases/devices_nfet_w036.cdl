.SUBCKT devices_nfet_w036 A Y VGND VNB VPB VPWR
* n-channel below the narrowest model bin
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.36 l=0.15
.ENDS
