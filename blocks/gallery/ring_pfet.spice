* n+ tap ring in an nwell around one pfet finger that has no ring of its own

.subckt ring_pfet g d s vdd
.param ring_w=2 ring_l=1 ring_nf=1
XM1 d g s vdd sky130_fd_pr__pfet_g5v0d10v5 w={ring_w*ring_nf} l={ring_l} nf={ring_nf}
.ends ring_pfet
