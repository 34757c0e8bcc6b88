* nfet finger row, one finger at the least width and length

.subckt row_nfet_least g d s vss
.param row_w=0.42 row_l=0.5 row_nf=1
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={row_w*row_nf} l={row_l} nf={row_nf}

* dummies on the drain and on the source
XMdd d vss d vss sky130_fd_pr__nfet_g5v0d10v5 w={row_w*1} l={row_l} nf=1
XMds s vss s vss sky130_fd_pr__nfet_g5v0d10v5 w={row_w*1} l={row_l} nf=1
.ends row_nfet_least
