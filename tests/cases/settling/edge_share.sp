an output that shares half its charge with a load as the clock rises, then settles from there

Vclock clock 0 pwl(0 0 10n 0 10.5n 1.65 11n 3.3 209n 3.3 209.5n 1.65 210n 0)
Bout out 0 v = time < 10.2n ? 1 : (time < 10.4n ? 1 - 0.5*(time - 10.2n)/0.2n : (time < 10.5n ? 0.5 : 0.5*exp(-(time - 10.5n)/10n)))

.control
tran 0.02n 220n
let settle_out = v(out)
let settle_clock = v(clock)
let settle_high = 3.3
source $ROOT/benches/measure/settling.sp
.endc
.end
