step of 0.8 V settled, then a late excursion of 0.88 mV, 1.1 times the 0.1% band

Vclock clock 0 pwl(0 0 10n 0 10.5n 1.65 11n 3.3 209n 3.3 209.5n 1.65 210n 0)
Vbump bump 0 pwl(0 0 179n 0 180n 0.88m 181n 0)
Bout out 0 v = 1.7 - 0.8*exp(-max(time - 10.5n, 0)/5n) + v(bump)

.control
tran 0.5n 220n
let settle_out = v(out)
let settle_clock = v(clock)
let settle_high = 3.3
source $ROOT/benches/measure/settling.sp
.endc
.end
