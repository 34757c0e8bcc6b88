OTA slew rate in unity gain with a 1 V input step, driving cout

.param cout=1p

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Iref vdd ibias {1u*iref_scale}
Vinp inp 0 pwl(0 {vdd/2 - 0.5} 1u {vdd/2 - 0.5} 1.001u {vdd/2 + 0.5})
Xdut vdd vss inp out out ibias pd ota
Cload out 0 {cout}

.control
tran 1n 3.5u
let slew_out = v(out)
set slew_from = 1u
set slew_to = 3.5u
source $ROOT/benches/measure/slew.sp
.endc
.end
