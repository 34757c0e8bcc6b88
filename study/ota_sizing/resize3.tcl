# the drawn pair and nearby ones with more tail current, pfet mirrors widened
# for the gain at the top of the output range
set candidates [size_grid {3.5x3 3.5x3.5 3x3.5 4x3 3.5x4} {1.25x2.4 1.5x2.4 1.25x2.7 1.5x2.7} {0.75x3 0.75x3.5} {10 12}]
