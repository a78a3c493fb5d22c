about = "the same pad inside a li1 ring of net B at the relaxed li.3, which leaves the li1 no room to grow"
top = "probe"

[[cell]]
name = "probe"
boxes = [
    ["diff.drawing", 0.0, 0.0, 0.6, 1.0],
    ["nsdm.drawing", -0.15, -0.15, 0.75, 1.15],
    ["licon1.drawing", 0.215, 0.1, 0.385, 0.27],
    ["li1.drawing", 0.125, 0.06, 0.475, 0.31],
    ["li1.drawing", -0.265, -0.33, 0.865, -0.13],
    ["li1.drawing", -0.265, 0.5, 0.865, 0.7],
    ["li1.drawing", -0.265, -0.33, -0.065, 0.7],
    ["li1.drawing", 0.665, -0.33, 0.865, 0.7],
    ["poly.drawing", -0.9, -0.9, -0.75, 1.9],
    ["areaid.standardc", -1.0, -1.0, 1.6, 2.0],
]
labels = [["li1.label", "B", 0.3, 0.6]]

[expect]
words = ["li1 of net B at", "(li.3)"]
