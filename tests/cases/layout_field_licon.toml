about = "the licon of layout_tap_licon.toml with no tap under it, which licon.8, licon.8a and licon.9 must mark"
top = "probe"

[[cell]]
name = "probe"
boxes = [
    ["licon1.drawing", 0.165, 0.165, 0.335, 0.335], ["li1.drawing", 0.05, 0.05, 0.45, 0.45],
    ["diff.drawing", 3.0, 0.0, 3.5, 0.5], ["poly.drawing", 5.0, 0.0, 5.5, 0.5],
    ["areaid.standardc", -0.5, -0.5, 6.0, 1.0],
]

[expect]
relaxed = { "licon.8" = 1, "licon.8a" = 1, "licon.9" = 1 }
contacts = "no licon of probe lies in a diff/li1 or poly/li1 overlap"
deck = { "licon.8" = 1, "licon.8a" = 1, "licon.9" = 1 }
