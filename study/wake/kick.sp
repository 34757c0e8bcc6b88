kick current into the bias line in the first phi2 after pd falls, with rst high

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 pwl(0 {vdd} 100n {vdd} 101n 0)
Vphi1 phi1 0 0
Vphi2 phi2 0 {vdd}
Vrst rst 0 {vdd}
Vin vin vcm 0
Iref vdd ibias {1u*iref_scale}
Xdut vdd vss vin vcm phi1 phi2 rst pd ibias out sc_integrator

* phi2 stays high, so the kick stays on and the line settles with it
.options savecurrents
.control
tran 1n 2u
let kick = @m.xdut.xmkick.msky130_fd_pr__pfet_g5v0d10v5[id]*1e6
let kick_ua = kick[length(kick) - 1]
let line_v = v(ibias)[length(kick) - 1]
print kick_ua
print line_v
.endc
.end
