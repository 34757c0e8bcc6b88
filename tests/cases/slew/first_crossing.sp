ramp of 2.5 V/us to 1.7 V, back to 1.1 V, then a ramp of 2.25 V/us to 2.0 V

Vout out 0 pwl(0 1.0 100n 1.0 380n 1.7 400n 1.1 800n 2.0)

.control
tran 1n 1.2u
let slew_out = v(out)
set slew_from = 50n
set slew_to = 1u
source $ROOT/benches/measure/slew.sp
.endc
.end
