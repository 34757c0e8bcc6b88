# pair, pfet mirrors and nfet mirror, each as width per finger x length
set candidates {}
foreach pair {5x2 4.4x2.5 4x2.5 3.6x2.8} {
    foreach pfet_w {0.75 1 1.25 1.5 2} {
        foreach pfet_l {2.5 2.75 3} {
            foreach nfet {0.75x3 1x3 1.5x3 2x3 0.75x4 1x4 1.5x4 2x4} {
                lassign [split $pair x] pair_w pair_l
                lassign [split $nfet x] nfet_w nfet_l
                lappend candidates pair${pair}_pfet${pfet_w}x${pfet_l}_nfet${nfet} [list \
                    pair [list w $pair_w l $pair_l] \
                    pmirror [list w $pfet_w l $pfet_l] \
                    pout [list w $pfet_w l $pfet_l] \
                    nmirror [list w $nfet_w l $nfet_l] \
                    tail [list nf 6]]
            }
        }
    }
}
