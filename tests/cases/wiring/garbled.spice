.subckt garbled a vss
C0 a vss 1.5q
.ends
