integrator woken from power-down beside an always-on instance

.param period=1u edge=1n gap=20n cload=0.5p
.param high={period/2 - gap - edge}
.param ref_delay=200n line_cap=0.5p
.param down={2*period + period/2 + gap/2}
.param release={3.5*period}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}

* clocks, high = closed; pd falls with the rising edge of phi2, and rst is
* held through that phi2 and the phi1 after it
Vphi1 phi1 0 pulse(0 {vdd} {gap/2} {edge} {edge} {high} {period})
Vphi2 phi2 0 pulse(0 {vdd} {period/2 + gap/2} {edge} {edge} {high} {period})
Vpd pd 0 pwl(0 {vdd} {down} {vdd} {down + edge} 0)
Vrst rst 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
Von on 0 0

* out rises by 0.1 V a transfer for four transfers after the reset, then falls
Vin vin vcm pwl(0 0.4 {7*period} 0.4 {7*period + edge} -0.4)

* woken instance: its reference starts ref_delay after pd falls into the
* line capacitance, which the chip's reference holds discharged in power-down
.model closed_high sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
Xdut vdd vss vin vcm phi1 phi2 rst pd ibias out sc_integrator
Iref vdd ibias pwl(0 0 {down + ref_delay} 0 {down + ref_delay + edge} {1u*iref_scale})
Cline ibias 0 {line_cap}
Sline ibias 0 pd 0 closed_high

* always-on instance
Xon vdd vss vin vcm phi1 phi2 rst on ibias_on out_on sc_integrator
Iref_on vdd ibias_on {1u*iref_scale}
Cline_on ibias_on 0 {line_cap}

* sampling loads of the next stage, reset to vcm in phi1 and on out in phi2
Sreset load vcm phi1 0 closed_high
Sload load out phi2 0 closed_high
Cload load 0 {cload}
Sreset_on load_on vcm phi1 0 closed_high
Sload_on load_on out_on phi2 0 closed_high
Cload_on load_on 0 {cload}

.control
tran 0.5n 10u
let wake_out = v(out)
let wake_ref = v(out_on)
let wake_clock = v(phi2)
let wake_pd = v(pd)
let wake_reset = v(rst)
let wake_high = vecmax(v(phi2))
source $ROOT/benches/measure/wake.sp
.endc
.end
