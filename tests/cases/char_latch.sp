* dipsel__plat_1 cut down, after another subcircuit
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends

.subckt dipsel__plat_1 D PULSE VGND VNB VPB VPWR Q
X0 VGND PULSE pulse_b VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.2289 ps=1.93 w=0.42 l=0.15
X7 VPWR PULSE pulse_b VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2835 pd=1.53
+ as=0.34335 ps=2.35 w=0.63 l=0.15
X4 s s_b
+ fn VNB sky130_fd_pr__nfet_01v8 ad=0.16065 pd=1.185 as=0.1617 ps=1.19 w=0.42 l=0.15
X12 Q s VGND VNB sky130_fd_pr__nfet_01v8 ad=0.126 pd=1.44 as=0.06405 ps=0.725 w=0.42 l=0.15
Cw5 D d_b 7.393e-17
Cw20 s_b 0 2.1e-17
R0 d_b s 12.5
.ends
