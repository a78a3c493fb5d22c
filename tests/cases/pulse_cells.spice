* Two small cells for the subcircuit reader of the pulse bench
.subckt pulse_inverter A VGND VNB
+ VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.63 l=0.15
.ends

.SUBCKT pulse_spare_load D PULSE VGND VNB VPB VPWR Q SET
X0 Q PULSE D VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 Q SET VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS
