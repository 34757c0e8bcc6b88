two-pole return ratio measured from a raw file

Vdummy dummy 0 0

.control
op
load $WORK/two_pole.raw
let loop_gain = -v(out)/v(inn)
source $ROOT/benches/measure/loop_gain.sp
.endc
.end
