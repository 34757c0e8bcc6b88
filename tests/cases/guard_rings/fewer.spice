* two_fingers with one finger less than the layout

.subckt two_fingers d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
.ends two_fingers
