operating point only, no transient

Vcm vcm 0 1.65
Vclock phi1 0 3.3
Vin vin vcm 0.5
Rout vin out 1k
Rload out vcm 1k

.control
op
let resp_out = v(out) - v(vcm)
let resp_in = v(vin) - v(vcm)
let resp_clock = v(phi1)
let resp_high = 3.3
source $ROOT/benches/measure/response.sp
.endc
.end
