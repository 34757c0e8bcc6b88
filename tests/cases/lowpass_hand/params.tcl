set params {
    gate_n  {kind nfet w 1    l 1 nf 1}
    gate_p  {kind pfet w 2    l 1 nf 1}
    ca      {kind mim  w 11   l 11 units 11}
    cb      {kind mim  w 11   l 11 units 11}
    c1      {kind mim  w 11   l 11 units 1}
    c4      {kind mim  w 11   l 11 units 2}
    c5      {kind mim  w 11   l 11 units 1}
    c6      {kind mim  w 11   l 11 units 2}
    cs1     {kind mim  w 11   l 11 units 2}
    cs2     {kind mim  w 11   l 11 units 2}
}
