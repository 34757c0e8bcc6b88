operating point only, no ac sweep

Vdrive inn 0 1
R1 inn out 1k
R2 out 0 1k

.control
op
let loop_gain = -v(out)/v(inn)
source $ROOT/benches/measure/loop_gain.sp
.endc
.end
