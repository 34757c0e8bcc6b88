.subckt tgate a b ctl vdd vss
R1 a b 2.5k
.ends tgate
