* Bare storage nodes for the strike tool. A node that starts at VPWR flips when a strike has
* drawn C VDD / 2 from it, which is given here at 1.8 V.

* 10 fF, flips at 9 fC
.subckt strike_node_10f VGND VPWR
C1 N VGND 10f
.ends

* 1 fF, flips at 0.9 fC, under the charge range
.subckt strike_node_1f VGND VPWR
C1 N VGND 1f
.ends

* 1.2223 pF, holds at 1100 fC and flips just above it, over the charge range
.subckt strike_node_1p2 VGND VPWR
C1 N VGND 1.2223p
.ends
