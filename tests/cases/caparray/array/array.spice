* two MiM capacitors and a reset switch, sized from params.tcl

.subckt array top cin_bottom out rst vss
.param cin_w=11 cin_l=11 cin_units=2
.param cout_w=11 cout_l=11
+ cout_units=4
.param sw_w=1 sw_l=0.5 sw_nf=1

* capacitors, top plate first
XCin1 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w={cin_w} l={cin_l}
XCin2 top cin_bottom sky130_fd_pr__cap_mim_m3_1 w={cin_w} l={cin_l}
XCout1 top out sky130_fd_pr__cap_mim_m3_1 w={cout_w} l={cout_l}
XCout2 top out sky130_fd_pr__cap_mim_m3_1 w={cout_w} l={cout_l}
XCout3 top out sky130_fd_pr__cap_mim_m3_1 w={cout_w} l={cout_l}
XCout4 top out sky130_fd_pr__cap_mim_m3_1 w={cout_w} l={cout_l}

* reset
XMsw top rst out vss sky130_fd_pr__nfet_g5v0d10v5 w={sw_w*sw_nf} l={sw_l} nf={sw_nf}
.ends array
