output vector shorter than the transient

Bout out 0 v = time < 100n ? 1.5 : 1.0 + 0.5*exp(-(time - 100n)/37n)

.control
tran 1n 2u
let tau_out = vector(10)
set tau_from = 100n
set tau_to = 1.5u
source $ROOT/benches/measure/tau.sp
.endc
.end
