return ratio from a raw file that does not exist

Vdummy dummy 0 0

.control
op
load $WORK/no_such_file.raw
let loop_gain = -v(out)/v(inn)
source $ROOT/benches/measure/loop_gain.sp
.endc
.end
