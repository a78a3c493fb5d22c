[relaxed]
margin = 0.10
least_um = 0.010
grid_um = 0.005
max_markers = 0
