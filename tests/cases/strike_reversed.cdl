* dplat_1 with its DICE ring numbered the other way round: node Xi is pulled up by a pfet gated
* from X(i+1) and down by an nfet gated from X(i-1). Its access devices write X0 and X2 from D and
* X1 and X3 from D_B, so it stores the states of dplat_1, and the sensitive pairs of one are the
* controls of the other.
.SUBCKT strike_reversed D PULSE VGND VNB VPB VPWR Q
XP1 D_B D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN1 D_B D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ACCESS, SOURCE AND DRAIN SWAPPED ON XA1 AND XA2
XA0 X0 PULSE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA1 D_B PULSE X1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA2 D PULSE X2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XA3 X3 PULSE D_B VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* STORAGE, SUPPLY ON THE DRAIN OF XP12 AND XN13
XP10 X0 X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN10 X0 X3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP11 X1 X2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN11 X1 X0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP12 VPWR X3 X2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN12 X2 X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP13 X3 X0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN13 VGND X2 X3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

XP6 Q X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.95 l=0.15
XN6 Q X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
.ENDS
