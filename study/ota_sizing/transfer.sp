OTA in the integrator's transfer phase, ideal 2 kOhm switches, full-range staircase

.param cin=0.5p cout=2p cs=0.5p cload=0.5p cpar=0.1p ron=2k
.param period=1u edge=1n gap=20n
.param high={period/2 - gap - edge}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 0
Iref vdd ibias {1u*iref_scale}
Xdut vdd vss vcm vg out ibias pd ota

* clocks, high = closed
Vphi1 phi1 0 pulse(0 {vdd} {gap/2} {edge} {edge} {high} {period})
Vphi2 phi2 0 pulse(0 {vdd} {period/2 + gap/2} {edge} {edge} {high} {period})
Vrst rst 0 pwl(0 {vdd} {period/2 - gap/2} {vdd} {period/2 - gap/2 + edge} 0)

* out steps by a quarter of vin - vcm: down to vcm - 0.75 V, up to
* vcm + 0.75 V, one full-range step down from there, then small steps
Vin vin vcm pwl(0 -1.0
+ {3*period} -1.0 {3*period + edge} 1.0
+ {9*period} 1.0 {9*period + edge} -1.0
+ {10*period} -1.0 {10*period + edge} -0.4
+ {11*period} -0.4 {11*period + edge} 0.4)

.model closed_high sw vt={vdd/2} vh=0.1 ron={ron} roff=1e12
.model closed_low sw vt={-vdd/2} vh=0.1 ron={ron} roff=1e12

* switches, the sampling load and CS
S1 left vin phi1 0 closed_high
S2 right vcm phi1 0 closed_high
S3 left vcm phi2 0 closed_high
S4 right vg phi2 0 closed_high
Srst vg out rst 0 closed_high
Scs out cs_top 0 phi2 closed_low
Sreset load vcm phi1 0 closed_high
Sload load out phi2 0 closed_high

Cin left right {cin}
Cout vg out {cout}
Cpar vg 0 {cpar}
Cs cs_top vcm {cs}
Cload load 0 {cload}

.control
tran 0.5n 12u
let settle_out = v(out)
let settle_clock = v(phi2)
let settle_high = vecmax(v(phi2))
source $ROOT/benches/measure/settling.sp
.endc
.end
