* closed_nfet with a finger count that is not a whole number

.subckt closed_nfet d g s vss
.param finger_nf=1.5
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf={finger_nf}
.ends closed_nfet
