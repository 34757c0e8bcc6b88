transmission gate on-resistance across the input range

Vdd vdd 0 {vdd}
Vss vss 0 0
Vctl ctl 0 {vdd}
Vin b 0 0
Vdrop a b 10m
Xdut a b ctl vdd vss tgate

* 10 mV across the closed gate, the input stepped from vss to vdd - 10 mV
.control
op
let top = v(vdd) - 0.01
let quarter = 0.25 * top
let middle = 0.5 * top
let three_quarter = 0.75 * top
set top = $&top
set quarter = $&quarter
set middle = $&middle
set three_quarter = $&three_quarter
dc Vin 0 $top 0.01
let ron_kohm = 0.01 / abs(i(Vdrop)) / 1000
let last = length(ron_kohm) - 1
let ron_vss_kohm = ron_kohm[0]
let ron_vdd_kohm = ron_kohm[last]
let input_end_v = v(b)[last]
let ron_max_kohm = vecmax(ron_kohm)
let ron_min_kohm = vecmin(ron_kohm)
meas dc ron_quarter_kohm find ron_kohm at=$quarter
meas dc ron_mid_kohm find ron_kohm at=$middle
meas dc ron_three_quarter_kohm find ron_kohm at=$three_quarter
print ron_vss_kohm ron_vdd_kohm input_end_v ron_max_kohm ron_min_kohm
.endc
.end
