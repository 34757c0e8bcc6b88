* three nets, one capacitor split over a continuation line
.subckt small a b vss
C0 a b 1.5f
C1 a vss 2e-15
c2 b vss
+ 0.25p
Cw3 a b 500a
X0 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.ends
