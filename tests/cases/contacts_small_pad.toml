about = "a 0.6 by 1.0 um diffusion with one licon under a 0.35 by 0.25 um li1 pad, where a second licon fits once the li1 grows"
top = "probe"

[[cell]]
name = "probe"
boxes = [
    ["diff.drawing", 0.0, 0.0, 0.6, 1.0],
    ["nsdm.drawing", -0.15, -0.15, 0.75, 1.15],
    ["licon1.drawing", 0.215, 0.1, 0.385, 0.27],
    ["li1.drawing", 0.125, 0.06, 0.475, 0.31],
    ["poly.drawing", -0.9, -0.9, -0.75, 1.9],
    ["areaid.standardc", -1.0, -1.0, 1.6, 2.0],
]

[expect]
grown = 2
words = "once li1 grows"
