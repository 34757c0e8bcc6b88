operating point only, no transient

Vout out 0 1.5

.control
op
let slew_out = v(out)
set slew_from = 50n
set slew_to = 900n
source $ROOT/benches/measure/slew.sp
.endc
.end
