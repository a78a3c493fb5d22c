about = "a cell named as asked and alone at the top, with no shapes at all"
top = "probe"

[[cell]]
name = "probe"

[expect]
relaxed = "has no shapes on diff.drawing, poly.drawing, li1.drawing, which every cell of the library draws"
contacts = "has no licon1 shapes"
