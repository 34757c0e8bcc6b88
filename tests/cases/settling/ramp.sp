output ramping at 5 mV/ns through the whole phase

Vclock clock 0 pulse(0 3.3 10n 1n 1n 198n 400n)
Bout out 0 v = 0.2 + 5e6*time

.control
tran 0.5n 220n
let settle_out = v(out)
let settle_clock = v(clock)
let settle_high = 3.3
source $ROOT/benches/measure/settling.sp
.endc
.end
