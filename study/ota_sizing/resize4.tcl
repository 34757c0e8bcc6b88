# tail of 10 fingers, pfet mirrors wide enough for the gain at the top of the
# output range, and nfet mirrors of lower W/L, which raise nm towards vcm
set candidates {}
foreach pair {3.5x3 3.5x3.5} {
    foreach pfet {1.5x2.7 1.75x2.7 1.5x3} {
        foreach nfet {0.75x3.5 0.5x3 0.5x3.5 0.5x4 0.42x4} {
            lassign [split $pair x] pair_w pair_l
            lassign [split $pfet x] pfet_w pfet_l
            lassign [split $nfet x] nfet_w nfet_l
            lappend candidates pair${pair}_pfet${pfet}_nfet${nfet}_tail10 [list \
                pair [list w $pair_w l $pair_l] \
                pmirror [list w $pfet_w l $pfet_l] \
                pout [list w $pfet_w l $pfet_l] \
                nmirror [list w $nfet_w l $nfet_l] \
                tail [list nf 10]]
        }
    }
}
