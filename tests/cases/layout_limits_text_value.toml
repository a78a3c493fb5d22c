[relaxed]
margin = "ten percent"
least_um = 0.010
grid_um = 0.005
max_markers = 0

[contacts]
least_cuts = 2
max_misses = 0
