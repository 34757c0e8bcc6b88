* sc_integrator, extracted-style text for the wake cases tests
.subckt sc_integrator vdd vss vin vcm phi1 phi2 rst pd ibias out
X6 vdd c2 kickn vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X12 vss vss sky130_fd_pr__cap_mim_m3_1 l=11 w=11
X14 ibias kickn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=3
X32 kickn rst vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=1
X55 kickn c2 kickx vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X132 ibias xota_pdb xota_nbias vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
Cw91 ibias kickn 1.04123e-15
Cw125 kickn vdd 3.11544e-15
.ends sc_integrator
