rising ramp with the window ending just after the run

Vout out 0 pwl(0 1.0 100n 1.0 500n 2.0)

.control
tran 1n 1u
let slew_out = v(out)
set slew_from = 50n
set slew_to = 1.001u
source $ROOT/benches/measure/slew.sp
.endc
.end
