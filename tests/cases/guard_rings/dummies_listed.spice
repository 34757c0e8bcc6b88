* dummies with the rail dummy listed, once as a kit device and once through a subcircuit whose nets all meet at vss

.subckt dummies d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XMd d vss d vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
XMr vss vss vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
Xr vss vss vss vss one_finger
.ends dummies
