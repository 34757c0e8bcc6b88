* p+ tap ring around an empty box

.subckt ring_nfet vss
.ends ring_nfet
