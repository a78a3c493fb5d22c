.SUBCKT dipsel__plat_1 D PULSE VGND VNB VPB VPWR Q
*.PININFO D:I PULSE:I VGND:I VNB:I VPB:I VPWR:I Q:O

* PULSE_B
XP0 PULSE_B PULSE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN0 PULSE_B PULSE VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* D_B
XP1 D_B D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN1 D_B D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* WRITE GATE, D_B TO S WHILE PULSE IS HIGH
XP2 S PULSE_B D_B VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN2 S PULSE D_B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* FORWARD INVERTER S TO S_B, SIZED AS THE OUTPUT SO THAT BOTH SHARE ONE STRIP
XP3 S_B S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XN3 S_B S VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15

* FEEDBACK INVERTER S_B TO S, ON WHILE PULSE IS LOW
XP5 FP PULSE VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP4 S S_B FP VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN4 S S_B FN VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN5 FN PULSE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* OUTPUT, THE DRIVE-1 STAGE OF SKY130_FD_SC_HD__DLXTP_1
XP6 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XN6 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
.ENDS
