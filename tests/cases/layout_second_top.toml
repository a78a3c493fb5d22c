about = "plat_1 with a second top cell beside it, whose li1 strips are 0.10 um apart, in the same file"
top = "dipsel__plat_1"
base = "dipsel__plat_1"

[[cell]]
name = "stray"
boxes = [["li1.drawing", 0.0, -2.0, 0.17, -1.0], ["li1.drawing", 0.27, -2.0, 0.44, -1.0]]

[expect]
relaxed = "must hold exactly one top cell, named dipsel__plat_1, but its 2 top cells are dipsel__plat_1, stray"
contacts = "must hold exactly one top cell, named dipsel__plat_1, but its 2 top cells are dipsel__plat_1, stray"
gate = "its 2 top cells are dipsel__plat_1, stray"
gate_exit = 1
