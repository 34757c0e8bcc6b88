falling step with the window's ends swapped

Bout out 0 v = time < 100n ? 1.5 : 1.0 + 0.5*exp(-(time - 100n)/37n)

.control
tran 1n 2u
let tau_out = v(out)
set tau_from = 2u
set tau_to = 100n
source $ROOT/benches/measure/tau.sp
.endc
.end
