set params {
    gate_n {kind nfet w 1 l 1 nf 1}
    gate_p {kind pfet w 2 l 1 nf 1}
    kick   {kind pfet w 0.5 l 3 nf 1}
}
