output vector shorter than the transient

Vout out 0 pwl(0 1.0 100n 1.0 500n 2.0)

.control
tran 1n 1u
let slew_out = vector(10)
set slew_from = 50n
set slew_to = 900n
source $ROOT/benches/measure/slew.sp
.endc
.end
