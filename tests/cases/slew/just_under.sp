rising ramp of 0.99 mV, just under the least excursion

Vout out 0 pwl(0 1.0 100n 1.0 500n 1.00099)

.control
tran 1n 1u
let slew_out = v(out)
set slew_from = 50n
set slew_to = 900n
source $ROOT/benches/measure/slew.sp
.endc
.end
