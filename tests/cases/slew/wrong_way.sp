output that first moves 0.1 V the wrong way, then ramps at 2.5 V/us to 2.0 V

Vout out 0 pwl(0 1.0 100n 1.0 120n 0.9 560n 2.0)

.control
tran 1n 1u
let slew_out = v(out)
set slew_from = 100n
set slew_to = 900n
source $ROOT/benches/measure/slew.sp
.endc
.end
