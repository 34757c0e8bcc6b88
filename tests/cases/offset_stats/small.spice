* ota, a few lines of an extracted netlist
.subckt ota vdd vss inp inn out ibias pd
X0 pa inp tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=3.5 l=4
X1 pb inn tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=3.8 as=0.5 ps=3.8
+ w=3.5 l=4
X2 pa pa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1.5 l=3
X3 out pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.2 pd=1.8 as=0.2 ps=1.8 w=1.5 l=3
X4 out nm vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1 pd=1 as=0.1 ps=1 w=0.75 l=3.5
X5 tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=2
X6 tail vss tail vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.3 pd=2.3 as=0.3 ps=2.3 w=2 l=2
C0 pa vss 1.2f
.ends
