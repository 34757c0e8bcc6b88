.subckt bare a vss
X0 a a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
