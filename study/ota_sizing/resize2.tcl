# longer pfet mirrors and more tail current, around the best rows of resize.tcl
set candidates [size_grid {5x2.5 6x2 5x3 6x2.5} {1.25x2.7 1x3 1.25x3 1.5x2.7} {0.75x3 0.75x3.5} {8 10}]
