rising ramp with the window's ends swapped

Vout out 0 pwl(0 1.0 100n 1.0 500n 2.0)

.control
tran 1n 1u
let slew_out = v(out)
set slew_from = 900n
set slew_to = 50n
source $ROOT/benches/measure/slew.sp
.endc
.end
