about = "the same poly contact beside an n diffusion, where licon.14 alone holds the second licon and there is room for it"
top = "probe"

[[cell]]
name = "probe"
boxes = [
    ["areaid.standardc", -0.2, -0.2, 2.0, 0.55],
    ["poly.drawing", 0.0, 0.0, 0.29, 0.35],
    ["li1.drawing", -0.03, 0.08, 0.32, 0.27],
    ["licon1.drawing", 0.06, 0.09, 0.23, 0.26],
    ["npc.drawing", -0.2, -0.2, 0.7, 0.55],
    ["diff.drawing", 0.74, 0.0, 1.24, 0.35],
    ["nsdm.drawing", 0.6, -0.14, 1.38, 0.49],
]

[expect]
misses = 1
exceptions = 0
