.SUBCKT dipsel__dplat_1 D PULSE VGND VNB VPB VPWR Q
*.PININFO D:I PULSE:I VGND:I VNB:I VPB:I VPWR:I Q:O

* WRITE DRIVERS, D_B FROM D AND D_BUF FROM D_N, SO THAT D DRIVES GATES ONLY
XP1 D_B D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP1B D_B D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN1 D_B D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN1B D_B D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP3 D_N D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN3 D_N D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 D_BUF D_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP2B D_BUF D_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN2 D_BUF D_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN2B D_BUF D_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* WRITE ACCESS WHILE PULSE IS HIGH, X0 AND X2 FROM D_BUF, X1 AND X3 FROM D_B
XA0 X0 PULSE D_BUF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA1 X1 PULSE D_B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA2 X2 PULSE D_BUF VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA3 X3 PULSE D_B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* DICE STORAGE
* Each node Xi is pulled up by a pfet gated from X(i-1) and down by an nfet gated from X(i+1).
XP10 X0 X3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN10 X0 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP11 X1 X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN11 X1 X2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP12 X2 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN12 X2 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP13 X3 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN13 X3 X0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* OUTPUT FROM X1, THE DRIVE-1 STAGE OF PLAT_1
XP6 Q X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XN6 Q X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
.ENDS
