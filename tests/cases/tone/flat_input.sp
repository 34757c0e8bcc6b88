nominal output against an input held at 0 V

.param frequency=19.47k amplitude=0.5 gain={1/sqrt(2)} shift=-45

Vcm vcm 0 1.65
Vclock phi1 0 pulse(0 3.3 10n 1n 1n 479n 1u)
Vin vin vcm 0

* each period holds the tone at its start
Bout out vcm v = gain*amplitude*sin(2*pi*frequency*floor(time/1u)*1u + shift*pi/180)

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
