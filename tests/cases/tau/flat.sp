output held at 1.0 V

Vout out 0 1.0

.control
tran 1n 2u
let tau_out = v(out)
set tau_from = 100n
set tau_to = 2u
source $ROOT/benches/measure/tau.sp
.endc
.end
