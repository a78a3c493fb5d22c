.SUBCKT dipsel__pgen_1 CLK VGND VNB VPB VPWR PULSE
*.PININFO CLK:I VGND:I VNB:I VPB:I VPWR:I PULSE:O

* DELAY CHAIN
* The second inverter is long-channel and sets the pulse width. The first is of minimum length, so
* the CLK pin stays small, and so is the third, so that the long stage drives a small load.
XP1 CLK_B CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN1 CLK_B CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 CLK_D CLK_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=1.3
XN2 CLK_D CLK_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.3
XP3 CLK_D_B CLK_D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN3 CLK_D_B CLK_D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* NAND OF CLK AND THE DELAYED INVERSE
XP4 PULSE_B CLK_D_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XP5 PULSE_B CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN5 STACK CLK_D_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN4 PULSE_B CLK STACK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* OUTPUT, THE DRIVE-1 STAGE OF PLAT_1
XP6 PULSE PULSE_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XN6 PULSE PULSE_B VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
.ENDS
