* dplat_1 as signoff extract writes a flat cell: lower-case inner nets, device numbers in place of
* the schematic's names, a header continued on a second line and wiring capacitors.
.subckt dipsel__dplat_1 D PULSE VGND VNB
+ VPB VPWR Q
X0 d_b D VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.167 pd=1.79 as=0.167 ps=1.79 w=0.63 l=0.15
X1 d_b D VGND VNB sky130_fd_pr__nfet_01v8 ad=0.111 pd=1.37 as=0.111 ps=1.37 w=0.42 l=0.15
X2 x0 PULSE D VNB sky130_fd_pr__nfet_01v8 ad=0.111 pd=1.37 as=0.111 ps=1.37 w=0.42 l=0.15
X3 x1 PULSE d_b VNB sky130_fd_pr__nfet_01v8 ad=0.111 pd=1.37 as=0.111 ps=1.37 w=0.42 l=0.15
X4 x2 PULSE D VNB sky130_fd_pr__nfet_01v8 ad=0.111 pd=1.37 as=0.111 ps=1.37 w=0.42 l=0.15
X5 x3 PULSE d_b VNB sky130_fd_pr__nfet_01v8 ad=0.111 pd=1.37 as=0.111 ps=1.37 w=0.42 l=0.15
X6 x0 x3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.167 pd=1.79 as=0.167 ps=1.79 w=0.63 l=0.15
X7 VGND x1 x0 VNB sky130_fd_pr__nfet_01v8 ad=0.111 pd=1.37 as=0.111 ps=1.37 w=0.42 l=0.15
X8 x1 x0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.167 pd=1.79 as=0.167 ps=1.79 w=0.63 l=0.15
X9 x1 x2 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.111 pd=1.37 as=0.111 ps=1.37 w=0.42 l=0.15
X10 VPWR x1 x2 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.167 pd=1.79 as=0.167 ps=1.79 w=0.63 l=0.15
X11 x2 x3 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.111 pd=1.37 as=0.111 ps=1.37 w=0.42 l=0.15
X12 x3 x2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.167 pd=1.79 as=0.167 ps=1.79 w=0.63 l=0.15
X13 x3 x0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.111 pd=1.37 as=0.111 ps=1.37 w=0.42 l=0.15
X14 Q x1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.252 pd=2.43 as=0.252 ps=2.43 w=0.95 l=0.15
X15 Q x1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.162 pd=1.75 as=0.162 ps=1.75 w=0.61 l=0.15
Cw0 x0 VGND 2.1e-16
Cw1 x1 x2 4.4e-17
Cw2 x2 VGND 1.9e-16
Cw3 x3 VPWR 1.2e-16
Cw4 d_b PULSE 3.1e-17
.ends
