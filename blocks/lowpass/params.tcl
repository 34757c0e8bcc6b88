set params {
    gate_n  {kind nfet w 1    l 1 nf 1}
    gate_p  {kind pfet w 2    l 1 nf 1}
    delay_n {kind nfet w 0.42 l 4 nf 1}
    delay_p {kind pfet w 0.42 l 4 nf 1}
    load_n  {kind nfet w 2    l 2 nf 1}
    load_p  {kind pfet w 4    l 2 nf 1}
    ca      {kind mim  w 11   l 11 units 23}
    cb      {kind mim  w 11   l 11 units 19}
    c1      {kind mim  w 11   l 11 units 2}
    c4      {kind mim  w 11   l 11 units 4}
    c5      {kind mim  w 11   l 11 units 2}
    c6      {kind mim  w 11   l 11 units 4}
    cs1     {kind mim  w 11   l 11 units 2}
    cs2     {kind mim  w 11   l 11 units 2}
}
