least settling time at 2 pF and greatest at 3 pF

Vdd vdd 0 3.3

.control
op
let settling_1p_ns = 190
let settling_2p_ns = 150
let settling_3p_ns = 210
let settling_4p_ns = 200
* spread block of benches/cout_sweep.sp
.endc
.end
