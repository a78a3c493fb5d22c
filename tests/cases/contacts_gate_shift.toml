about = "plat_1 with the poly of its first column moved 5 nm right, so that the one licon of the n strip beside it comes within licon.11 of the gate"
top = "dipsel__plat_1"
base = "dipsel__plat_1"

[[cell]]
name = "dipsel__plat_1"
edit = [{ layer = "poly.drawing", at = [0.765, 0.4], by = [0.005, 0.0] }]

[expect]
words = "breaks a relaxed rule"
misses_at = [[0.985, 0.457]]
