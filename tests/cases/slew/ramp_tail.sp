ramp of 2.5 V/us from 1.0 V to 1.7 V, then a 120 ns exponential tail to 2.0 V

Bout out 0 v = time < 100n ? 1.0 : (time < 380n ? 1.0 + 2.5e6*(time - 100n) : 2.0 - 0.3*exp(-(time - 380n)/120n))

.control
tran 1n 2u
let slew_out = v(out)
set slew_from = 50n
set slew_to = 2u
source $ROOT/benches/measure/slew.sp
.endc
.end
