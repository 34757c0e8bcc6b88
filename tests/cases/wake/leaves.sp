samples that match, leave the band in the fourth period and come back

Vclock clock 0 pulse(0 3.3 0.51u 1n 1n 478n 1u)
Vpd pd 0 pwl(0 3.3 2.51u 3.3 2.511u 0)
Bref ref 0 v = 0.1*floor((time + 0.49u)/1u)
Bout out 0 v = 0.1*floor((time + 0.49u)/1u) + (time > 4u && time < 5u ? 1m : 0)

.control
tran 5n 10u
let wake_out = v(out)
let wake_ref = v(ref)
let wake_clock = v(clock)
let wake_pd = v(pd)
let wake_reset = 0*v(pd)
let wake_high = 3.3
source $ROOT/benches/measure/wake.sp
.endc
.end
