filter response to input steps of +0.5 V and -0.5 V from reset

.param period=1u edge=1n gap=20n cload=0.5p
.param high={period/2 - gap - edge}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 0
Iref vdd ibias {2u*iref_scale}
Xdut vdd vss vin vcm phi1 phi2 rst pd ibias out lowpass

* clocks, high = closed, and both integrators reset through the first period
Vphi1 phi1 0 pulse(0 {vdd} {gap/2} {edge} {edge} {high} {period})
Vphi2 phi2 0 pulse(0 {vdd} {period/2 + gap/2} {edge} {edge} {high} {period})
Vrst rst 0 pwl(0 {vdd} {period - gap/2} {vdd} {period - gap/2 + edge} 0)

* 80 periods at each level, changed between phi1 and phi2. The input
* rests at vcm for 30 periods after the reset, while out moves from the
* reset's level to its own offset, so that this settling stays out of the
* first step's response.
Vin vin vcm pwl(0 0
+ {31*period} 0 {31*period + edge} 0.5
+ {111*period} 0.5 {111*period + edge} -0.5)

* sampling load of the next stage, reset to vcm in phi1 and on out in phi2
.model closed_high sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
Sreset load vcm phi1 0 closed_high
Sload load out phi2 0 closed_high
Cload load 0 {cload}

* The trapezoidal rule rings by up to 0.4 mV on out just before phi1 falls,
* which moved the last ten samples by 0.06% of the step at tt, so the gear
* method is used. The pulse corners are breakpoints, so the 5 ns limit only
* bounds the step between the clock edges.
.options method=gear
.control
tran 1n 191u 0 5n
let resp_out = v(out) - v(vcm)
let resp_in = v(vin) - v(vcm)
let resp_clock = v(phi1)
let resp_high = vecmax(v(phi1))
source $ROOT/benches/measure/response.sp
.endc
.end
