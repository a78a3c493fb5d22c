about = "plat_1 with its met1 VPWR rail ending 0.05 um short of the right cell edge"
top = "dipsel__plat_1"
base = "dipsel__plat_1"

[[cell]]
name = "dipsel__plat_1"

[[cell.edit]]
layer = "met1.drawing"
cut = [6.85, 2.4, 6.95, 3.0]

[expect]
frame = ["met1"]
