* The DICE ring of separation_dice.cdl with X1's nfet missing its body terminal.
.SUBCKT probe VGND VNB VPB VPWR
XP10 X0 X3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN10 X0 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP11 X1 X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN11 X1 X2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP12 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN12 X2 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP13 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN13 X3 X0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
