about = "plat_1 alone at the top, with the same li1 strips 0.10 um apart drawn in it, so that li.3 marks them"
top = "dipsel__plat_1"
base = "dipsel__plat_1"

[[cell]]
name = "dipsel__plat_1"
boxes = [["li1.drawing", 0.0, -2.0, 0.17, -1.0], ["li1.drawing", 0.27, -2.0, 0.44, -1.0]]

[expect]
relaxed = { "li.3" = 1 }
contacts = 0
gate = "dipsel__plat_1/li.3: 1 found and not listed in the pending list"
gate_exit = 1
