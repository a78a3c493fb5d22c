about = "a poly pad with one licon under li1 and no diff anywhere in the cell"
top = "probe"

[[cell]]
name = "probe"
boxes = [
    ["poly.drawing", 0.0, 0.0, 0.29, 0.35], ["li1.drawing", -0.03, 0.08, 0.32, 0.27],
    ["licon1.drawing", 0.06, 0.09, 0.23, 0.26], ["npc.drawing", -0.1, -0.1, 0.39, 0.45],
    ["areaid.standardc", -0.5, -0.5, 1.0, 1.0],
]

[expect]
relaxed = "has no shapes on diff.drawing, which every cell of the library draws"
contacts = 0
