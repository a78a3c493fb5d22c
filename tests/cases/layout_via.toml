about = "plat_1 with one via drawn on its met1, which the rule table has no relaxed values for"
top = "dipsel__plat_1"
base = "dipsel__plat_1"

[[cell]]
name = "dipsel__plat_1"
boxes = [["via.drawing", 1.0, 2.6, 1.15, 2.75]]

[expect]
relaxed = "draws met1 to met2 vias (via.*, m2.*), for which the rule table has no relaxed values"
contacts = "draws met1 to met2 vias (via.*, m2.*), for which the rule table has no relaxed values"
