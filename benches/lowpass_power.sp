filter supply current enabled and in power-down, clocks running

.param period=1u edge=1n gap=20n cload=0.5p down=10u
.param high={period/2 - gap - edge}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 pwl(0 0 {down} 0 {down + edge} {vdd})
Xdut vdd vss vin vcm phi1 phi2 rst pd ibias out lowpass

* the chip's reference is powered down with the block
Iref vdd ibias pwl(0 {2u*iref_scale} {down} {2u*iref_scale} {down + edge} 0)

* clocks run throughout, high = closed, and a reset through the first period
Vphi1 phi1 0 pulse(0 {vdd} {gap/2} {edge} {edge} {high} {period})
Vphi2 phi2 0 pulse(0 {vdd} {period/2 + gap/2} {edge} {edge} {high} {period})
Vrst rst 0 pwl(0 {vdd} {period - gap/2} {vdd} {period - gap/2 + edge} 0)

* out follows vin towards vcm + 0.25 V while enabled, vin at vcm in power-down
Vin vin vcm pwl(0 0.25 {down} 0.25 {down + edge} 0)

* sampling load of the next stage, reset to vcm in phi1 and on out in phi2
.model closed_high sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
Sreset load vcm phi1 0 closed_high
Sload load out phi2 0 closed_high
Cload load 0 {cload}

* means over five whole periods, enabled from 3 us and disabled from 20 us
.control
tran 0.5n 25u
meas tran enabled_mean avg i(Vdd) from=3u to=8u
meas tran disabled_mean avg i(Vdd) from=20u to=25u
let supply_ua = -enabled_mean*1e6
let disabled_na = -disabled_mean*1e9
print supply_ua
print disabled_na
.endc
.end
