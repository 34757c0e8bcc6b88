clock high for 10 ns, too short for the guard and hold

Vclock clock 0 pulse(0 3.3 10n 1n 1n 10n 400n)
Bout out 0 v = 1.5 - exp(-max(time - 10.5n, 0)/5n)

.control
tran 0.5n 50n
let settle_out = v(out)
let settle_clock = v(clock)
let settle_high = 3.3
source $ROOT/benches/measure/settling.sp
.endc
.end
