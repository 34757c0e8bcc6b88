operating point of the integrator's OTA with its inputs at vcm, enabled, the kick off with phi2 low

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 0
Vphi1 phi1 0 0
Vphi2 phi2 0 0
Vrst rst 0 {vdd}
Vin vin vcm 0
Iref vdd ibias {1u*iref_scale}
Xdut vdd vss vin vcm phi1 phi2 rst pd ibias out sc_integrator

.control
op
let gm1_us = @m.xdut.xota.xm1b.msky130_fd_pr__nfet_g5v0d10v5[gm]*1e6
let tail_ua = @m.xdut.xota.xmtail.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
let input_ff = abs(@m.xdut.xota.xm1b.msky130_fd_pr__nfet_g5v0d10v5[cgg])*1e15
print gm1_us
print tail_ua
print input_ff
.endc
.end
