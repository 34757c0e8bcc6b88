set params {
    ca  {kind mim w 11 l 11 units 23}
    cb  {kind mim w 11 l 11 units 19}
    c1  {kind mim w 11 l 11 units 2}
    c4  {kind mim w 11 l 11 units 4}
    c5  {kind mim w 11 l 11 units 2}
    c6  {kind mim w 11 l 11 units 4}
    cs1 {kind mim w 11 l 11 units 2}
}
