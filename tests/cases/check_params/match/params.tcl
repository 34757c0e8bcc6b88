set params {
    inv_n     {kind nfet w 1   l 0.5 nf 2}
    inv_p     {kind pfet w 2.5 l 0.5 nf 2}
    pull_bias {kind nfet w 0.5 l 1   nf 1}
}
