about = "plat_1 with a 0.05 um wide slot cut through the n-well from bottom to top, which splits it in two"
top = "dipsel__plat_1"
base = "dipsel__plat_1"

[[cell]]
name = "dipsel__plat_1"

[[cell.edit]]
layer = "nwell.drawing"
cut = [3.0, 1.2, 3.05, 3.0]

[expect]
frame = ["nwell"]
