integrator in power-down at DC, with the drain current of every blocking device

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 {vdd}
Vphi1 phi1 0 0
Vphi2 phi2 0 0
Vrst rst 0 0
Vin vin vcm 0
Xdut vdd vss vin vcm phi1 phi2 rst pd ibias out sc_integrator

* every branch from vdd to vss holds one of these devices off
.control
op
let supply_na = -i(Vdd)*1e9
let leak_ota_ip = abs(@m.xdut.xota.xmip.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let leak_ota_3a = abs(@m.xdut.xota.xm3a.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let leak_ota_3b = abs(@m.xdut.xota.xm3b.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let leak_ota_tail = abs(@m.xdut.xota.xmtail.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_ota_dt = abs(@m.xdut.xota.xmdt.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_ota_dl = abs(@m.xdut.xota.xmdl.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_gate_n1 = abs(@m.xdut.xmn1t.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let leak_gate_c1 = abs(@m.xdut.xmc1t.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let leak_gate_n2 = abs(@m.xdut.xmn2t.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let leak_gate_c2 = abs(@m.xdut.xmc2t.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let leak_s1_in = abs(@m.xdut.xs1.xmin.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_s2_in = abs(@m.xdut.xs2.xmin.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_s3_in = abs(@m.xdut.xs3.xmin.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_s4_in = abs(@m.xdut.xs4.xmin.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_rst_in = abs(@m.xdut.xrst.xmin.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_cs_in = abs(@m.xdut.xcs.xmin.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_park_ip = abs(@m.xdut.xpark.xmip.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let leak_seen = abs(@m.xdut.xmsp1.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let leak_seenb_c2 = abs(@m.xdut.xmbna.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_seenb_seen = abs(@m.xdut.xmbnb.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_spent = abs(@m.xdut.xmtp1.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let leak_spentb_c1 = abs(@m.xdut.xmuna.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_spentb_spent = abs(@m.xdut.xmunc.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_kick = abs(@m.xdut.xmkna.msky130_fd_pr__nfet_g5v0d10v5[id])*1e9
let leak_kick_inverter = abs(@m.xdut.xmkip.msky130_fd_pr__pfet_g5v0d10v5[id])*1e9
let blocking_na = leak_ota_ip + leak_ota_3a + leak_ota_3b + leak_ota_tail + leak_ota_dt + leak_ota_dl + leak_gate_n1 + leak_gate_c1 + leak_gate_n2 + leak_gate_c2 + leak_s1_in + leak_s2_in + leak_s3_in + leak_s4_in + leak_rst_in + leak_cs_in + leak_park_ip + leak_seen + leak_seenb_c2 + leak_seenb_seen + leak_spent + leak_spentb_c1 + leak_spentb_spent + leak_kick + leak_kick_inverter
print supply_na
print blocking_na
print leak_ota_ip leak_ota_3a leak_ota_3b leak_ota_tail leak_ota_dt leak_ota_dl
print leak_gate_n1 leak_gate_c1 leak_gate_n2 leak_gate_c2 leak_s1_in leak_s2_in leak_s3_in leak_s4_in leak_rst_in leak_cs_in leak_park_ip
print leak_seen leak_seenb_c2 leak_seenb_seen leak_spent leak_spentb_c1 leak_spentb_spent leak_kick leak_kick_inverter
.endc
.end
