* two_fingers with one finger more than the layout

.subckt two_fingers d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=3
.ends two_fingers
