about = "a licon on a tap box under li1, with diff and poly drawn well away from it"
top = "probe"

[[cell]]
name = "probe"
boxes = [
    ["tap.drawing", 0.0, 0.0, 0.5, 0.5], ["licon1.drawing", 0.165, 0.165, 0.335, 0.335],
    ["li1.drawing", 0.05, 0.05, 0.45, 0.45],
    ["diff.drawing", 3.0, 0.0, 3.5, 0.5], ["poly.drawing", 5.0, 0.0, 5.5, 0.5],
    ["areaid.standardc", -0.5, -0.5, 6.0, 1.0],
]

[expect]
relaxed = "draws tap contacts (licon.7), for which the rule table has no relaxed values"
contacts = "draws tap contacts (licon.7), for which the rule table has no relaxed values"
deck = { "licon.8" = 0, "licon.8a" = 0, "licon.9" = 0 }
