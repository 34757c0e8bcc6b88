* nfet differential pair in one row

.subckt pair_one_row ga gb da db s vss
.param pair_w=2 pair_l=1 pair_nf=2
XMa da ga s vss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w*pair_nf} l={pair_l} nf={pair_nf}
XMb db gb s vss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w*pair_nf} l={pair_l} nf={pair_nf}

* dummies on the drain of A
XMd da vss da vss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w*2} l={pair_l} nf=2
.ends pair_one_row
