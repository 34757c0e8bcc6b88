output held at the common mode

Vcm vcm 0 1.65
Vclock phi1 0 pulse(0 3.3 10n 1n 1n 479n 1u)
Vin vin vcm pwl(0 0 1u 0 1.001u 0.5 81u 0.5 81.001u -0.5)
Bout out vcm v = 0

.control
tran 50n 161u
let resp_out = v(out) - v(vcm)
let resp_in = v(vin) - v(vcm)
let resp_clock = v(phi1)
let resp_high = vecmax(v(phi1))
source $ROOT/benches/measure/response.sp
.endc
.end
