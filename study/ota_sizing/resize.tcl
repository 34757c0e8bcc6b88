# wider and shorter pairs for more gm1 per tail current, with the pfet and
# nfet mirrors around the drawn sizes, at 6 and 8 tail fingers
set candidates [size_grid {4x2.5 5x2 5x2.5 6x2 6x1.5 7x1.5} {1.25x2.4 1.5x2.4 1.5x3 2x3} {0.75x3 1x4} {6 8}]
