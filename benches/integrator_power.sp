integrator supply current enabled, with rst held, and in power-down, clocks running

.param period=1u edge=1n gap=20n cload=0.5p
.param high={period/2 - gap - edge}
.param held={8*period - gap/2} released={13*period - gap/2} down=15u

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 pwl(0 0 {down} 0 {down + edge} {vdd})
Xdut vdd vss vin vcm phi1 phi2 rst pd ibias out sc_integrator

* the chip's reference is powered down with the block
Iref vdd ibias pwl(0 {1u*iref_scale} {down} {1u*iref_scale} {down + edge} 0)

* clocks run throughout, high = closed; a reset through the first period,
* and rst held high for five whole periods from 8 us while enabled
Vphi1 phi1 0 pulse(0 {vdd} {gap/2} {edge} {edge} {high} {period})
Vphi2 phi2 0 pulse(0 {vdd} {period/2 + gap/2} {edge} {edge} {high} {period})
Vrst rst 0 pwl(0 {vdd} {period - gap/2} {vdd} {period - gap/2 + edge} 0
+ {held} 0 {held + edge} {vdd} {released} {vdd} {released + edge} 0)

* out ramps up by 62.5 mV a period, vin at vcm + 1.0 V while rst is held and
* at vcm after it
Vin vin vcm pwl(0 0.25 {held} 0.25 {held + edge} 1.0 {released} 1.0 {released + edge} 0)

* sampling load of the next stage, reset to vcm in phi1 and on out in phi2
.model closed_high sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
Sreset load vcm phi1 0 closed_high
Sload load out phi2 0 closed_high
Cload load 0 {cload}

* means over whole periods: integrating from 3 us, the last four periods of
* the held reset, and disabled from 25 us
.control
tran 0.5n 30u
meas tran enabled_mean avg i(Vdd) from=3u to=8u
meas tran held_mean avg i(Vdd) from=8.99u to=12.99u
meas tran disabled_mean avg i(Vdd) from=25u to=30u
let supply_ua = -enabled_mean*1e6
print supply_ua
let supply_ua = -held_mean*1e6
print supply_ua
let disabled_na = -disabled_mean*1e9
print disabled_na
.endc
.end
