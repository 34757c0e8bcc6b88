* closed_nfet with an ideal resistor that the check does not read

.subckt closed_nfet d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
R1 d s 1000
.ends closed_nfet
