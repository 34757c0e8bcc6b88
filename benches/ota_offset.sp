OTA input offset as a unity-gain follower

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd/2}
Vpd pd 0 0
Iref vdd ibias {1u*iref_scale}
Xdut vdd vss cm out out ibias pd ota

.control
op
let offset_mv = 1000*(v(out) - v(cm))
print offset_mv
.endc
.end
