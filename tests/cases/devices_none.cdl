.SUBCKT devices_none D PULSE VGND VNB VPB VPWR Q
* only an instance of another cell, no kit device
X0 D PULSE VGND VNB VPB VPWR Q dipsel__plat_1
.ENDS
