* capacitors of known values in place of the array, with a few couplings
.subckt caparray cin_top cin_bottom cout_top cout_bottom cs_top cs_bottom dummy
Cin cin_top cin_bottom 1p
Cout cout_top cout_bottom 4p
Cs cs_top cs_bottom 0.5p
Cw0 cin_top substrate 10f
Cw1 cout_top cin_bottom 0.3f
Cw2 cout_bottom dummy 20f
Cw3 cs_top cout_top 5f
Cw4 cs_bottom
+ substrate 2.5e-15
Rsubstrate substrate 0 1m
.ends caparray
