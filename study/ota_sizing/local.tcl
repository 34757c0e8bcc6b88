# finer steps around the front of grid.tcl, each as width per finger x length
set candidates {}
foreach pair {4x2.5 3.8x2.6 4.2x2.4} {
    foreach pfet_w {1 1.1 1.25 1.4} {
        foreach pfet_l {2.5 2.6 2.7} {
            foreach nfet {0.6x3 0.75x3 0.6x3.5 0.75x3.5} {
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
