integrator transfers over the output range with a sampled 0.5 pF load

.param period=1u edge=1n gap=20n cload=0.5p
.param high={period/2 - gap - edge}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 0
Iref vdd ibias {1u*iref_scale}
Xdut vdd vss vin vcm phi1 phi2 rst pd ibias out sc_integrator

* clocks, high = closed, and a reset through the first period
Vphi1 phi1 0 pulse(0 {vdd} {gap/2} {edge} {edge} {high} {period})
Vphi2 phi2 0 pulse(0 {vdd} {period/2 + gap/2} {edge} {edge} {high} {period})
Vrst rst 0 pwl(0 {vdd} {period - gap/2} {vdd} {period - gap/2 + edge} 0)

* out steps by a quarter of vin - vcm: down to vcm - 0.75 V, up from there
* to vcm + 0.75 V with vin at vcm + 1.0 V, one full-range step down with vin
* at vcm - 1.0 V, then small steps
Vin vin vcm pwl(0 -1.0
+ {4*period} -1.0 {4*period + edge} 1.0
+ {10*period} 1.0 {10*period + edge} -1.0
+ {11*period} -1.0 {11*period + edge} -0.4
+ {12*period} -0.4 {12*period + edge} 0.4)

* sampling load of the next stage, reset to vcm in phi1 and on out in phi2
.model closed_high sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
Sreset load vcm phi1 0 closed_high
Sload load out phi2 0 closed_high
Cload load 0 {cload}

.control
tran 0.5n 13u
let settle_out = v(out)
let settle_clock = v(phi2)
let settle_high = vecmax(v(phi2))
set settle_from = 1u
source $ROOT/benches/measure/settling.sp
.endc
.end
