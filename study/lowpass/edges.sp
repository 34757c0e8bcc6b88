clock edges inside the filter, third period after reset

.param period=1u edge=1n gap=20n cload=0.5p
.param high={period/2 - gap - edge}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 0
Iref vdd ibias {2u*iref_scale}
Vin vin vcm 0
Xdut vdd vss vin vcm phi1 phi2 rst pd ibias out lowpass

Vphi1 phi1 0 pulse(0 {vdd} {gap/2} {edge} {edge} {high} {period})
Vphi2 phi2 0 pulse(0 {vdd} {period/2 + gap/2} {edge} {edge} {high} {period})
Vrst rst 0 pwl(0 {vdd} {period - gap/2} {vdd} {period - gap/2 + edge} 0)

.model closed_high sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
Sreset load vcm phi1 0 closed_high
Sload load out phi2 0 closed_high
Cload load 0 {cload}

* delay of each signal-side clock sK behind its virtual-ground-side clock
* cK as both fall, and the time from a falling sK to the other phase's
* rising cK and sK, all at half the supply
.control
tran 0.1n 4u 0 0.1n
let half = vdd/2
meas tran c1_fall when v(xdut.c1)=half fall=3
meas tran s1_fall when v(xdut.s1)=half fall=3
meas tran c2_fall when v(xdut.c2)=half fall=3
meas tran s2_fall when v(xdut.s2)=half fall=3
meas tran c2_rise when v(xdut.c2)=half rise=3
meas tran s2_rise when v(xdut.s2)=half rise=3
meas tran c1_rise when v(xdut.c1)=half rise=4
meas tran s1_rise when v(xdut.s1)=half rise=4
let delay1_ns = (s1_fall - c1_fall)*1e9
let delay2_ns = (s2_fall - c2_fall)*1e9
let open12_ns = (c2_rise - s1_fall)*1e9
let open21_ns = (c1_rise - s2_fall)*1e9
let signal12_ns = (s2_rise - s1_fall)*1e9
let signal21_ns = (s1_rise - s2_fall)*1e9
print delay1_ns
print delay2_ns
print open12_ns
print open21_ns
print signal12_ns
print signal21_ns
.endc
.end
