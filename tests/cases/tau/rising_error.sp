step to 5 mV from the final value, then an error that grows to 100 mV and drops to zero

Vout out 0 pwl(0 1.5 100n 1.5 101n 1.005 900n 1.1 900.1n 1.0)

.control
tran 1n 1u
let tau_out = v(out)
set tau_from = 100n
set tau_to = 1u
source $ROOT/benches/measure/tau.sp
.endc
.end
