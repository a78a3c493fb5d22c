about = "the kit's tap cell, copied alone into its own file, whose licons sit on tap with no poly in the cell"
top = "sky130_fd_sc_hd__tapvpwrvgnd_1"
kit_cell = "sky130_fd_sc_hd__tapvpwrvgnd_1"

[expect]
relaxed = "draws tap contacts (licon.7), for which the rule table has no relaxed values"
contacts = "draws tap contacts (licon.7), for which the rule table has no relaxed values"
deck = { "licon.8" = 0, "licon.8a" = 0, "licon.9" = 0 }
