filter gain at one tone frequency, out sampled at the end of phi1

.param period=1u edge=1n gap=20n cload=0.5p
.param high={period/2 - gap - edge}
.param ftone=19.502k amplitude=0.4

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 0
Iref vdd ibias {2u*iref_scale}
Xdut vdd vss vin vcm phi1 phi2 rst pd ibias out lowpass

Vphi1 phi1 0 pulse(0 {vdd} {gap/2} {edge} {edge} {high} {period})
Vphi2 phi2 0 pulse(0 {vdd} {period/2 + gap/2} {edge} {edge} {high} {period})
Vrst rst 0 pwl(0 {vdd} {period - gap/2} {vdd} {period - gap/2 + edge} 0)

* the tone starts after the reset
Vin vin vcm sin(0 {amplitude} {ftone} {period})

.model closed_high sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
Sreset load vcm phi1 0 closed_high
Sload load out phi2 0 closed_high
Cload load 0 {cload}

* The start-up transient decays by e^-0.095 a period, so 120 periods leave
* about 1e-5 of it. The fit then covers 210 us, four periods of 19.5 kHz.
.options method=gear
.csparam tone_frequency={ftone}
.control
tran 1n 331u 0 5n
let tone_out = v(out) - v(vcm)
let tone_in = v(vin) - v(vcm)
let tone_clock = v(phi1)
let tone_high = vecmax(v(phi1))
set tone_from = 120u
source $ROOT/benches/measure/tone.sp
.endc
.end
