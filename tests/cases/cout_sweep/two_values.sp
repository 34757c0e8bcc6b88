two settling times for 2 pF

Vdd vdd 0 3.3

.control
op
let settling_1p_ns = 150
let settling_2p_ns = vector(2) + 180
let settling_3p_ns = 165
let settling_4p_ns = 210
* spread block of benches/cout_sweep.sp
.endc
.end
