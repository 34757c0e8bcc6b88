falling step of 1.01 mV with a 37 ns time constant

Bout out 0 v = time < 100n ? 1.00101 : 1.0 + 1.01m*exp(-(time - 100n)/37n)

.control
tran 1n 2u
let tau_out = v(out)
set tau_from = 50n
set tau_to = 2u
source $ROOT/benches/measure/tau.sp
.endc
.end
