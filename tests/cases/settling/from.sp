slow rising transfer before settle_from, then a faster falling one after it

Vclock clock 0 pwl(0 0 10n 0 10.5n 1.65 11n 3.3 109n 3.3 109.5n 1.65 110n 0
+ 210n 0 210.5n 1.65 211n 3.3 309n 3.3 309.5n 1.65 310n 0)
Bout out 0 v = 0.5 + (1 - exp(-max(time - 10.5n, 0)/8n)) - (1 - exp(-max(time - 210.5n, 0)/4n))

.control
tran 0.5n 320n
let settle_out = v(out)
let settle_clock = v(clock)
let settle_high = 3.3
set settle_from = 100n
source $ROOT/benches/measure/settling.sp
.endc
.end
