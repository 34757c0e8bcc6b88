* ota with a transistor line that lacks its nodes
.subckt ota vdd vss inp inn out ibias pd
X0 pa inp sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=4
.ends
