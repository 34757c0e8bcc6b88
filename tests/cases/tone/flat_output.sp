nominal tone against an output held at 5 mV

.param frequency=19.47k amplitude=0.5

Vcm vcm 0 1.65
Vclock phi1 0 pulse(0 3.3 10n 1n 1n 479n 1u)
Vin vin vcm sin(0 {amplitude} {frequency})

Bout out vcm v = 0.005

.control
tran 50n 210u
set tone_from = 10u
let tone_out = v(out) - v(vcm)
let tone_in = v(vin) - v(vcm)
let tone_clock = v(phi1)
let tone_high = vecmax(v(phi1))
let tone_frequency = 19.47e3
source $ROOT/benches/measure/tone.sp
.endc
.end
