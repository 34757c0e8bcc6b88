falling step without an output vector

Bout out 0 v = time < 100n ? 1.5 : 1.0 + 0.5*exp(-(time - 100n)/37n)

.control
tran 1n 2u
set tau_from = 100n
set tau_to = 1.5u
source $ROOT/benches/measure/tau.sp
.endc
.end
