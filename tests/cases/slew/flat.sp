output held at 1.5 V

Vout out 0 1.5

.control
tran 1n 1u
let slew_out = v(out)
set slew_from = 50n
set slew_to = 900n
source $ROOT/benches/measure/slew.sp
.endc
.end
