* pfet finger row, eight wide fingers

.subckt row_pfet_large g d s vdd
.param row_w=5 row_l=2 row_nf=8
XM1 d g s vdd sky130_fd_pr__pfet_g5v0d10v5 w={row_w*row_nf} l={row_l} nf={row_nf}

* dummies on the source
XMd s vdd s vdd sky130_fd_pr__pfet_g5v0d10v5 w={row_w*2} l={row_l} nf=2
.ends row_pfet_large
