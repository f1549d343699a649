# area = (width + spacing) * (length + spacing)
# the optimum is the least passing area over the whole grid

[dimensions]
# name = [low, high, step]
width = [1, 12, 1]
length = [1, 12, 1]
fingers = [1, 4, 1]
spacing = [0.5, 2.0, 0.5]

[limits]
# width * length at least drive, spacing * fingers at least gap, the longer side over the shorter at most aspect
drive = 36.0
gap = 2.0
aspect = 2.0

[screen]
# a point whose worst row misses by more than this is stopped before the counted stage
margin = 0.5

[optimum]
area = 42.25
width = 6
length = 6
fingers = 4
spacing = 0.5
