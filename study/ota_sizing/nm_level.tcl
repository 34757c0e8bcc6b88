# the block as drawn with nfet mirrors of lower W/L, which raise nm towards
# vcm at the cost of the output device's headroom
set candidates {
    chosen {}
    nfet0.5x3.5 {nmirror {w 0.5 l 3.5}}
    nfet0.5x4.5 {nmirror {w 0.5 l 4.5}}
    nfet0.42x5 {nmirror {w 0.42 l 5}}
}
