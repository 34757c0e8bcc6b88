Drain voltages of the output mirrors and supply current in a unity-gain follower at vcm

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd/2}
Vpd pd 0 0
Vsupply vdd vdd_ota 0
Vreference vdd reference 0
Iref reference ibias {1u*iref_scale}
Xdut vdd_ota vss cm out out ibias pd ota

.control
op
let m3a_drain_v = v(out)
let m3b_drain_v = v(xdut.nm)
let m3a_vsd_v = v(vdd) - v(out)
let m3b_vsd_v = v(vdd) - v(xdut.nm)
let ota_ua = i(vsupply)*1e6
let supply_ua = ota_ua + i(vreference)*1e6
print m3a_drain_v m3b_drain_v m3a_vsd_v m3b_vsd_v ota_ua supply_ua
.endc
.end
