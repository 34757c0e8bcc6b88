rising ramp with slew_low above slew_high

Vout out 0 pwl(0 1.0 100n 1.0 500n 2.0)

.control
tran 1n 1u
let slew_out = v(out)
set slew_from = 50n
set slew_to = 900n
set slew_low = 0.6
set slew_high = 0.2
source $ROOT/benches/measure/slew.sp
.endc
.end
