filter output at rest with vin at vcm, from reset

.param period=1u edge=1n gap=20n cload=0.5p
.param high={period/2 - gap - edge}

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 0
Iref vdd ibias {2u*iref_scale}
Vin vin vcm 0
Xdut vdd vss vin vcm phi1 phi2 rst pd ibias out lowpass

Vphi1 phi1 0 pulse(0 {vdd} {gap/2} {edge} {edge} {high} {period})
Vphi2 phi2 0 pulse(0 {vdd} {period/2 + gap/2} {edge} {edge} {high} {period})
Vrst rst 0 pwl(0 {vdd} {period - gap/2} {vdd} {period - gap/2 + edge} 0)

.model closed_high sw vt={vdd/2} vh=0.1 ron=100 roff=1e12
Sreset load vcm phi1 0 closed_high
Sload load out phi2 0 closed_high
Cload load 0 {cload}

* out and vg1 at the end of phi1 in periods 70 and 80, where out has
* settled within a few uV
.options method=gear
.control
tran 1n 81u 0 5n
meas tran out_70 find v(out) at=70.48u
meas tran out_80 find v(out) at=80.48u
meas tran vg1_80 find v(xdut.vg1) at=80.48u
meas tran vcm_80 find v(vcm) at=80.48u
let out_mv = (out_80 - vcm_80)*1e3
let vg1_mv = (vg1_80 - vcm_80)*1e3
let drift_mv = (out_80 - out_70)*1e3
print out_mv
print vg1_mv
print drift_mv
.endc
.end
