* Cin and Cout swapped, so the ratio is a sixteenth of that of ideal.spice
.subckt caparray cin_top cin_bottom cout_top cout_bottom cs_top cs_bottom dummy
Cin cin_top cin_bottom 4p
Cout cout_top cout_bottom 1p
Cs cs_top cs_bottom 0.5p
.ends caparray
