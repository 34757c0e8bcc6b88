# the block as drawn, with no change to its sizes
set candidates {
    drawn {}
}
