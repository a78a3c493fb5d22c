about = "plat_1 with the bottom edge of its hvtp raised by 5 nm, to 1.255 um"
top = "dipsel__plat_1"
base = "dipsel__plat_1"

[[cell]]
name = "dipsel__plat_1"

[[cell.edit]]
layer = "hvtp.drawing"
cut = [-0.5, 1.2, 7.5, 1.255]

[expect]
frame = ["hvtp"]
