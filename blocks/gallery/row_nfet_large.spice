* nfet finger row, eight wide fingers

.subckt row_nfet_large g d s vss
.param row_w=5 row_l=2 row_nf=8
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={row_w*row_nf} l={row_l} nf={row_nf}

* dummies on the source
XMd s vss s vss sky130_fd_pr__nfet_g5v0d10v5 w={row_w*2} l={row_l} nf=2
.ends row_nfet_large
