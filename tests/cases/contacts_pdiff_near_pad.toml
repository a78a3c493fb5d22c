about = "a poly contact whose pad can grow only toward a p diffusion 0.74 um away, where a second licon keeps licon.14 but not licon.9+psd.5a"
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
    ["psdm.drawing", 0.6, -0.14, 1.38, 0.49],
    ["nwell.drawing", 0.54, -0.2, 1.44, 0.55],
]

[expect]
misses = 0
exceptions = 1
words = ["p diffusion at", "(licon.9+psd.5a)"]
