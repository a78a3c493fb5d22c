[separation]
min_um = 3.5                  # above dplat_1's two closest adjacent pairs, 3.220 and 3.381 um
collection_length_um = 0.5
max_misses = 0
