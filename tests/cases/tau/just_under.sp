falling step of 0.99 mV with a 37 ns time constant

Bout out 0 v = time < 100n ? 1.00099 : 1.0 + 0.99m*exp(-(time - 100n)/37n)

.control
tran 1n 2u
let tau_out = v(out)
set tau_from = 50n
set tau_to = 2u
source $ROOT/benches/measure/tau.sp
.endc
.end
