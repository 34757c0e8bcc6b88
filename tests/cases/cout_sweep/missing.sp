no settling time for 3 pF

Vdd vdd 0 3.3

.control
op
let settling_1p_ns = 150
let settling_2p_ns = 180
let settling_4p_ns = 210
* spread block of benches/cout_sweep.sp
.endc
.end
