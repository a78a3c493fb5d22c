about = "plat_1 placed in a parent cell that draws li1 strips 0.10 um apart below it"
top = "dipsel__plat_1"
base = "dipsel__plat_1"

[[cell]]
name = "wrapper"
boxes = [["li1.drawing", 0.0, -2.0, 0.17, -1.0], ["li1.drawing", 0.27, -2.0, 0.44, -1.0]]
places = [["dipsel__plat_1", 0.0, 0.0]]

[expect]
relaxed = "must hold exactly one top cell, named dipsel__plat_1, but its top cell is wrapper"
contacts = "must hold exactly one top cell, named dipsel__plat_1, but its top cell is wrapper"
gate = "its top cell is wrapper"
gate_exit = 1
