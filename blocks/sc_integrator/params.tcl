set params {
    gate_n {kind nfet w 1 l 1 nf 1}
    gate_p {kind pfet w 2 l 1 nf 1}
}
