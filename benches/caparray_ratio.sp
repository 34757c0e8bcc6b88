Capacitance matrix of the extracted unit-capacitor array, one copy driven from each port

.include $WORK/models.spice
.include $WORK/dut.spice

* Each copy drives one port with 1 V at 1 MHz and holds every other port,
* the substrate included, at 0 V, so the current of a held port's source is
* j w times the capacitance between the two ports.
.subckt probe params: a1=0 a2=0 a3=0 a4=0 a5=0 a6=0 a7=0 a8=0
Xdut p1 p2 p3 p4 p5 p6 p7 p8 caparray
V1 p1 0 dc 0 ac {a1}
V2 p2 0 dc 0 ac {a2}
V3 p3 0 dc 0 ac {a3}
V4 p4 0 dc 0 ac {a4}
V5 p5 0 dc 0 ac {a5}
V6 p6 0 dc 0 ac {a6}
V7 p7 0 dc 0 ac {a7}
V8 p8 0 dc 0 ac {a8}
.ends probe

* ports in the order cin_top cin_bottom cout_top cout_bottom cs_top cs_bottom dummy, then the substrate
Xd1 probe a1=1
Xd2 probe a2=1
Xd3 probe a3=1
Xd4 probe a4=1
Xd5 probe a5=1
Xd6 probe a6=1
Xd7 probe a7=1

.control
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)

* between the plates of each capacitor, from the bottom's current with the top driven
let cin_ff = imag(i(v.xd1.v2)) * scale
let cout_ff = imag(i(v.xd3.v4)) * scale
let cs_ff = imag(i(v.xd5.v6)) * scale
let cout_cin_ratio = cout_ff / cin_ff

* the same with the bottom driven, which must agree
let cin_reverse_ff = imag(i(v.xd2.v1)) * scale
let cout_reverse_ff = imag(i(v.xd4.v3)) * scale
let cs_reverse_ff = imag(i(v.xd6.v5)) * scale

* each plate to everything but its own other plate
let cin_top_rest_ff = -imag(i(v.xd1.v1)) * scale - cin_ff
let cin_bottom_rest_ff = -imag(i(v.xd2.v2)) * scale - cin_ff
let cout_top_rest_ff = -imag(i(v.xd3.v3)) * scale - cout_ff
let cout_bottom_rest_ff = -imag(i(v.xd4.v4)) * scale - cout_ff
let cs_top_rest_ff = -imag(i(v.xd5.v5)) * scale - cs_ff
let cs_bottom_rest_ff = -imag(i(v.xd6.v6)) * scale - cs_ff

* the virtual ground's share of the other plates, which moves charge onto Cout
let cout_top_to_cin_bottom_ff = imag(i(v.xd3.v2)) * scale
let cout_top_to_cs_top_ff = imag(i(v.xd3.v5)) * scale
let cout_top_to_cin_top_ff = imag(i(v.xd3.v1)) * scale

print cout_cin_ratio cin_ff cout_ff cs_ff cin_reverse_ff cout_reverse_ff cs_reverse_ff
print cin_top_rest_ff cin_bottom_rest_ff cout_top_rest_ff cout_bottom_rest_ff cs_top_rest_ff cs_bottom_rest_ff
print cout_top_to_cin_bottom_ff cout_top_to_cs_top_ff cout_top_to_cin_top_ff
.endc
.end
