about = "plat_1 as the generator draws it, whose frame matches the kit's edges"
top = "dipsel__plat_1"
base = "dipsel__plat_1"

[expect]
frame = []
