* a netlist without the ota subcircuit, so that every run fails
.subckt other a b
X0 a b a b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
