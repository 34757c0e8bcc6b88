operating point only, no transient

Vclock clock 0 3.3
Vout out 0 1.5

.control
op
let settle_out = v(out)
let settle_clock = v(clock)
let settle_high = 3.3
source $ROOT/benches/measure/settling.sp
.endc
.end
