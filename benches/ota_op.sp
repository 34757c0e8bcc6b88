OTA operating point with the output held at vcm: transconductance, largest output current, supply current and input capacitance

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vdd/2}
Vpd pd 0 0
Vsense vdd reference 0
Iref reference ibias {1u*iref_scale}
Vinp inp cm dc 0
Vinn inn cm dc 0 ac 1
Vout out cm 0
Xdut vdd vss inp inn out ibias pd ota

* i(vout) is the current that the OTA sources into out, and the supply
* current leaves out the reference
.control
let vd = 1m
let fce = 100k
op
let supply_ua = (-i(vdd) - i(vsense))*1e6
print supply_ua
dc vinp -1m 1m 1m
let gm_us = (i(vout)[2] - i(vout)[0])/(2*vd)*1e6
print gm_us
alter vinp dc = 0.3
op
let source_ua = i(vout)*1e6
print source_ua
alter vinp dc = -0.3
op
let sink_ua = -i(vout)*1e6
print sink_ua
alter vinp dc = 0
ac lin 1 100k 100k
let ce_ff = abs(imag(i(vinn)))/(2*pi*fce)*1e15
print ce_ff
.endc
.end
