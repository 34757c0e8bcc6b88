set params {
    ca      {kind mim  w 11   l 11 units 11}
    cb      {kind mim  w 11   l 11 units 11}
    c1      {kind mim  w 11   l 11}
    c4      {kind mim  w 11   l 11 units 2}
    c5      {kind mim  w 11   l 11 units 1}
    c6      {kind mim  w 11   l 11 units 2}
}
