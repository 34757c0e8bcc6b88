rising ramp of 1.25 V/us from 1.0 V to 2.0 V, then flat

Vout out 0 pwl(0 1.0 100n 1.0 900n 2.0)

.control
tran 1n 1.5u
let slew_out = v(out)
set slew_from = 50n
set slew_to = 1.2u
source $ROOT/benches/measure/slew.sp
.endc
.end
