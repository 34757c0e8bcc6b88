the ramp and exponential tail fitted below 18% of the initial error

Bout out 0 v = time < 100n ? 1.5 : (time < 248n ? 1.5 - 0.1/37n*(time - 100n) : 1.0 + 0.1*exp(-(time - 248n)/37n))

.control
tran 1n 2u
let tau_out = v(out)
set tau_from = 100n
set tau_to = 2u
set tau_high = 0.18
source $ROOT/benches/measure/tau.sp
.endc
.end
