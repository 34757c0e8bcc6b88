* ota with a transistor that already has a mult
.subckt ota vdd vss inp inn out ibias pd
X0 pa inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=4 mult=2
X1 pb inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=4
.ends
