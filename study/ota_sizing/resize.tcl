# wider and shorter pairs for more gm1 per tail current, with the pfet and
# nfet mirrors around the drawn sizes, at 6 and 8 tail fingers
set candidates {}
foreach pair {4x2.5 5x2 5x2.5 6x2 6x1.5 7x1.5} {
    foreach pfet {1.25x2.4 1.5x2.4 1.5x3 2x3} {
        foreach nfet {0.75x3 1x4} {
            foreach tail {6 8} {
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
