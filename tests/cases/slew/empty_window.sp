rising ramp with a window that starts where it ends

Vout out 0 pwl(0 1.0 100n 1.0 500n 2.0)

.control
tran 1n 1u
let slew_out = v(out)
set slew_from = 300n
set slew_to = 300n
source $ROOT/benches/measure/slew.sp
.endc
.end
