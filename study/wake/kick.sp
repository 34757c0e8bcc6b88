kick current into the bias line while pd is low and rst and phi2 are high

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 0
Vphi1 phi1 0 0
Vphi2 phi2 0 {vdd}
Vrst rst 0 {vdd}
Vin vin vcm 0
Iref vdd ibias {1u*iref_scale}
Xdut vdd vss vin vcm phi1 phi2 rst pd ibias out sc_integrator

.control
op
let kick_ua = @m.xdut.xmkick.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
let line_v = v(ibias)
print kick_ua
print line_v
.endc
.end
