# longer pfet mirrors and more tail current, around the best rows of resize.tcl
set candidates {}
foreach pair {5x2.5 6x2 5x3 6x2.5} {
    foreach pfet {1.25x2.7 1x3 1.25x3 1.5x2.7} {
        foreach nfet {0.75x3 0.75x3.5} {
            foreach tail {8 10} {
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
