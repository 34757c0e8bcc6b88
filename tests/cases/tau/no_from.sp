falling step without tau_from

Bout out 0 v = time < 100n ? 1.5 : 1.0 + 0.5*exp(-(time - 100n)/37n)

.control
tran 1n 2u
let tau_out = v(out)
set tau_to = 2u
source $ROOT/benches/measure/tau.sp
.endc
.end
