clock held low through the transient

Vclock clock 0 0
Bout out 0 v = 1.5 - exp(-max(time - 10.5n, 0)/5n)

.control
tran 0.5n 220n
let settle_out = v(out)
let settle_clock = v(clock)
let settle_high = 3.3
source $ROOT/benches/measure/settling.sp
.endc
.end
