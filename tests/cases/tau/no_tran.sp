operating point only, no transient

Vout out 0 1.0

.control
op
let tau_out = v(out)
set tau_from = 100n
set tau_to = 1.5u
source $ROOT/benches/measure/tau.sp
.endc
.end
