.subckt tgate a b ctl vdd vss
R1 a b
.ends tgate
