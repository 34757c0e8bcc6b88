five samples with 0.1 V times exp(-k/2) from the final value, sampled each nanosecond

Vout out 0 pwl(0 1.5 10n 1.5 11n 1.1 12n 1.0606531 13n 1.0367879 14n 1.0223130 15n 1.0135335 16n 1.0008 17n 1.0)
.options interp

.control
tran 1n 30n
let tau_out = v(out)
set tau_from = 10n
set tau_to = 30n
source $ROOT/benches/measure/tau.sp
.endc
.end
