set params {
    bias      {kind nfet w 2    l 2    nf 1}
    tail      {kind nfet w 2    l 2    nf 10}
    pair      {kind nfet w 3.5  l 4    nf 4}
    pmirror   {kind pfet w 1.85 l 3    nf 2}
    pout      {kind pfet w 1.85 l 3    nf 2}
    nmirror   {kind nfet w 0.6  l 3.75 nf 4}
    sw_bias   {kind nfet w 1    l 1    nf 1}
    pull_bias {kind nfet w 0.5  l 1    nf 1}
    pull_p    {kind pfet w 0.5  l 1    nf 1}
    pull_n    {kind nfet w 0.5  l 1    nf 1}
    inv_n     {kind nfet w 1    l 1    nf 1}
    inv_p     {kind pfet w 2    l 1    nf 1}
}
