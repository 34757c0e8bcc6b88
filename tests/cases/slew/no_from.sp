rising ramp without slew_from

Vout out 0 pwl(0 1.0 100n 1.0 500n 2.0)

.control
tran 1n 1u
let slew_out = v(out)
set slew_to = 900n
source $ROOT/benches/measure/slew.sp
.endc
.end
