falling ramp of 2.5 V/us from 2.0 V to 1.0 V, then flat

Vout out 0 pwl(0 2.0 100n 2.0 500n 1.0)

.control
tran 1n 1u
let slew_out = v(out)
set slew_from = 50n
set slew_to = 900n
source $ROOT/benches/measure/slew.sp
.endc
.end
