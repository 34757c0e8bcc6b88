# the drawn pair and nearby ones with more tail current, pfet mirrors widened
# for the gain at the top of the output range
set candidates {}
foreach pair {3.5x3 3.5x3.5 3x3.5 4x3 3.5x4} {
    foreach pfet {1.25x2.4 1.5x2.4 1.25x2.7 1.5x2.7} {
        foreach nfet {0.75x3 0.75x3.5} {
            foreach tail {10 12} {
                lassign [split $pair x] pair_w pair_l
                lassign [split $pfet x] pfet_w pfet_l
                lassign [split $nfet x] nfet_w nfet_l
                lappend candidates pair${pair}_pfet${pfet}_nfet${nfet}_tail$tail [list \
                    pair [list w $pair_w l $pair_l] \
                    pmirror [list w $pfet_w l $pfet_l] \
                    pout [list w $pfet_w l $pfet_l] \
                    nmirror [list w $nfet_w l $nfet_l] \
                    tail [list nf $tail]]
            }
        }
    }
}
