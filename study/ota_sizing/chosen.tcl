# the block as drawn (named chosen), the sizing drawn before the resize for the
# transfer phase, the pick made with 15 fF per mirror node before layout, the
# review's sketch, an earlier pick with smaller pfets, and the block at other
# tail ratios
set candidates {
    chosen {}
    before_resize {
        pair {w 3.5 l 3}
        pmirror {w 1.25 l 2.4}
        pout {w 1.25 l 2.4}
        nmirror {w 0.75 l 3}
        tail {nf 8}
    }
    before_layout {
        pair {w 4 l 2.5}
        pmirror {w 1.25 l 2.7}
        pout {w 1.25 l 2.7}
        nmirror {w 0.75 l 3}
        tail {nf 6}
    }
    sketch {
        pair {w 5 l 2}
        pmirror {w 4 l 2}
        pout {w 4 l 2}
        nmirror {w 3 l 3}
        tail {nf 6}
    }
    small_pfet {
        pair {w 4 l 2.5}
        pmirror {w 0.6 l 2.5}
        pout {w 0.6 l 2.5}
        nmirror {w 0.6 l 3}
        tail {nf 6}
    }
}
foreach tail {8 12} {
    lappend candidates chosen_tail$tail [list tail [list nf $tail]]
}
