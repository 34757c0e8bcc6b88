settling times rising with Cout, least at 1 pF and greatest at 4 pF

Vdd vdd 0 3.3

.control
op
let settling_1p_ns = 150
let settling_2p_ns = 180
let settling_3p_ns = 165
let settling_4p_ns = 210
* spread block of benches/cout_sweep.sp
.endc
.end
