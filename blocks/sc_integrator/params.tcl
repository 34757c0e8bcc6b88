set params {
    gate_n      {kind nfet w 1   l 1 nf 1}
    gate_p      {kind pfet w 2   l 1 nf 1}
    kick        {kind pfet w 0.5 l 3 nf 1}
    kick_diode  {kind nfet w 2.5 l 2 nf 4}
    kick_switch {kind nfet w 2.5 l 2 nf 1}
}
