* Two inverters in a loop, as in a latch, so neither output is made from D.
.SUBCKT strike_inverter_loop D VGND VNB VPB VPWR
XP0 A B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN0 A B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP1 B A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN1 B A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 C D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
XN2 C D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
