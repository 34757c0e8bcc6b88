the ramp and exponential tail measured between 10% and 90%

Bout out 0 v = time < 100n ? 1.0 : (time < 380n ? 1.0 + 2.5e6*(time - 100n) : 2.0 - 0.3*exp(-(time - 380n)/120n))

.control
tran 1n 2u
let slew_out = v(out)
set slew_from = 50n
set slew_to = 2u
set slew_low = 0.1
set slew_high = 0.9
source $ROOT/benches/measure/slew.sp
.endc
.end
