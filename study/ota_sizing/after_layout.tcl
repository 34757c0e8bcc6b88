# pair, pfet mirrors and tail around the pick, rerun with the wiring that the
# extracted layout carries; tails of even count only, which the bias mirror can
# draw in common centroid with one reference finger
set candidates {}
foreach pair {4x2.5 4x2.75 4x3 3.5x3 5x2.5 5x3} {
    foreach pfet {1.25x2.2 1.5x2.2 1.25x2.4 1.5x2.4 2x2.4 1.5x2.7} {
        foreach tail {6 8} {
            lassign [split $pair x] pair_w pair_l
            lassign [split $pfet x] pfet_w pfet_l
            lappend candidates pair${pair}_pfet${pfet}_tail$tail [list \
                pair [list w $pair_w l $pair_l] \
                pmirror [list w $pfet_w l $pfet_l] \
                pout [list w $pfet_w l $pfet_l] \
                nmirror [list w 0.75 l 3] \
                tail [list nf $tail]]
        }
    }
}
