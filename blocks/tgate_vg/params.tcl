set params {
    switch_n {kind nfet w 1   l 0.5 nf 1}
    switch_p {kind pfet w 1.5 l 0.5 nf 1}
    inv_n    {kind nfet w 0.5 l 1   nf 1}
    inv_p    {kind pfet w 1   l 1   nf 1}
}
