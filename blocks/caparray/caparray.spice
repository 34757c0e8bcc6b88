* unit-capacitor array of the integrator: Cin, Cout and CS in common centroid

.subckt caparray cin_top cin_bottom cout_top cout_bottom cs_top cs_bottom dummy

* sizes, kept equal to blocks/caparray/params.tcl
.param cin_w=11 cin_l=11 cin_units=2
.param cout_w=11 cout_l=11 cout_units=8
.param cs_w=11 cs_l=11 cs_units=2

* Cin
XCin1 cin_top cin_bottom sky130_fd_pr__cap_mim_m3_1 w={cin_w} l={cin_l}
XCin2 cin_top cin_bottom sky130_fd_pr__cap_mim_m3_1 w={cin_w} l={cin_l}

* Cout
XCout1 cout_top cout_bottom sky130_fd_pr__cap_mim_m3_1 w={cout_w} l={cout_l}
XCout2 cout_top cout_bottom sky130_fd_pr__cap_mim_m3_1 w={cout_w} l={cout_l}
XCout3 cout_top cout_bottom sky130_fd_pr__cap_mim_m3_1 w={cout_w} l={cout_l}
XCout4 cout_top cout_bottom sky130_fd_pr__cap_mim_m3_1 w={cout_w} l={cout_l}
XCout5 cout_top cout_bottom sky130_fd_pr__cap_mim_m3_1 w={cout_w} l={cout_l}
XCout6 cout_top cout_bottom sky130_fd_pr__cap_mim_m3_1 w={cout_w} l={cout_l}
XCout7 cout_top cout_bottom sky130_fd_pr__cap_mim_m3_1 w={cout_w} l={cout_l}
XCout8 cout_top cout_bottom sky130_fd_pr__cap_mim_m3_1 w={cout_w} l={cout_l}

* CS
XCs1 cs_top cs_bottom sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}
XCs2 cs_top cs_bottom sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_l}

.ends caparray
