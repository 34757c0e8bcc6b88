* nfet differential pair in two cross-coupled rows

.subckt pair_two_rows ga gb da db s vss
.param pair_w=2 pair_l=1 pair_nf=4
XMa da ga s vss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w*pair_nf} l={pair_l} nf={pair_nf}
XMb db gb s vss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w*pair_nf} l={pair_l} nf={pair_nf}

* dummies on the source, two in each row
XMd s vss s vss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w*4} l={pair_l} nf=4
.ends pair_two_rows
