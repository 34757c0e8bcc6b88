set params {
    cin  {kind mim  w 11  l 11  units 2}
    cout {kind mim  w 11  l 11  units 4}
    sw   {kind nfet w 1   l 0.5 nf 1}
}
