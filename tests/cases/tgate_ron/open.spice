.subckt tgate a b ctl vdd vss
R1 ctl vss 1k
.ends tgate
