# tail of 10 fingers, pfet mirrors wide enough for the gain at the top of the
# output range, and nfet mirrors of lower W/L, which raise nm towards vcm
set candidates [size_grid {3.5x3 3.5x3.5} {1.5x2.7 1.75x2.7 1.5x3} {0.75x3.5 0.5x3 0.5x3.5 0.5x4 0.42x4} {10}]
