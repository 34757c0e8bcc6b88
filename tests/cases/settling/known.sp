single-pole settling of 1 V with a 25 ns time constant from the clock's rising 50% point

Vclock clock 0 pwl(0 0 10n 0 10.5n 1.65 11n 3.3 209n 3.3 209.5n 1.65 210n 0)
Bout out 0 v = 1.5 - exp(-max(time - 10.5n, 0)/25n)

.control
tran 0.5n 220n
let settle_out = v(out)
let settle_clock = v(clock)
let settle_high = 3.3
source $ROOT/benches/measure/settling.sp
.endc
.end
