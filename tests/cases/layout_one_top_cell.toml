about = "plat_1 as the generator draws it, the one top cell of its file and named as the cell"
top = "dipsel__plat_1"
base = "dipsel__plat_1"

[expect]
relaxed = {}
contacts = 0
gate = "layout gate: pass"
gate_exit = 0
