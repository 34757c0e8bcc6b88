settled step of 1 V with a 5 mV jump between the window's end and the clock's fall

Vclock clock 0 pwl(0 0 10n 0 10.5n 1.65 11n 3.3 209n 3.3 209.5n 1.65 210n 0)
Vkick kick 0 pwl(0 0 208.5n 0 208.6n 5m)
Bout out 0 v = 1.5 - exp(-max(time - 10.5n, 0)/5n) + v(kick)

.control
tran 0.5n 220n
let settle_out = v(out)
let settle_clock = v(clock)
let settle_high = 3.3
source $ROOT/benches/measure/settling.sp
.endc
.end
