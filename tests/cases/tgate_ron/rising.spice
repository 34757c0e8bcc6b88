.subckt tgate a b ctl vdd vss
B1 a b I = V(a,b) / (1000 + 1000 * V(b))
.ends tgate
