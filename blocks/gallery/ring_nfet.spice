* p+ tap ring around one nfet finger that has no ring of its own

.subckt ring_nfet g d s vss
.param ring_w=2 ring_l=1 ring_nf=1
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={ring_w*ring_nf} l={ring_l} nf={ring_nf}
.ends ring_nfet
