* one kit MiM unit for each capacitor, two for Cout
.subckt caparray cin_top cin_bottom cout_top cout_bottom cs_top cs_bottom dummy
X0 cin_top cin_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X1 cout_top cout_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X2 cout_top cout_bottom sky130_fd_pr__cap_mim_m3_1 w=11 l=11
X3 cs_top cs_bottom sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X4 dummy dummy sky130_fd_pr__cap_mim_m3_1 l=11 w=11
.ends caparray
