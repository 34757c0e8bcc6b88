* mim_units with the unit whose plates are shorted listed as well

.subckt mim_units top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC5 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends mim_units
