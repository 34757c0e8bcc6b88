.subckt extra a vss
C0 a vss 1f m=2
.ends
