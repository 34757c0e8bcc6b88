falling step with tau_high at the whole initial error

Bout out 0 v = time < 100n ? 1.5 : 1.0 + 0.5*exp(-(time - 100n)/37n)

.control
tran 1n 2u
let tau_out = v(out)
set tau_from = 100n
set tau_to = 2u
set tau_high = 1
source $ROOT/benches/measure/tau.sp
.endc
.end
