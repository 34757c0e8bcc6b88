* parasitic-insensitive switched-capacitor integrator with power-down

.subckt sc_integrator vdd vss vin vcm phi1 phi2 rst pd ibias out

* sizes, kept equal to blocks/sc_integrator/params.tcl
.param gate_n_w=1 gate_n_l=1 gate_n_nf=1
.param gate_p_w=2 gate_p_l=1 gate_p_nf=1
.param kick_w=0.5 kick_l=3 kick_nf=1
.param kick_diode_w=2.5 kick_diode_l=2 kick_diode_nf=4
.param kick_switch_w=2.5 kick_switch_l=2 kick_switch_nf=1

* amplifier and capacitors (Cin left to right, Cout vg to out, CS csn to out)
Xota vdd vss vcm vg out ibias pd ota
Xcaps right left vg out csn out vss caparray

* input switches
Xs1 vin left c1 vdd vss tgate
Xs2 right vcm c1 vdd vss tgate
Xs3 left vcm c2 vdd vss tgate
Xs4 right vg c2 vdd vss tgate

* reset, park and CS switches
Xrst vg out rst vdd vss tgate
Xpark out vcm pd vdd vss tgate
Xcs csn vcm n2 vdd vss tgate

* clock gating
* nK = NOR(phiK, pd) is the clock's complement and low in power-down, and
* drives the CS switch for phi2; cK = NOR(nK, pd) closes the phase's switches.
* The pfet on pd sits at vdd, so a clock that runs in power-down moves no
* charge from vdd.
XMn1t n1t pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMn1p n1 phi1 n1t vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMn1a n1 phi1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMn1b n1 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}

XMc1t c1t pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMc1p c1 n1 c1t vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMc1a c1 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMc1b c1 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}

XMn2t n2t pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMn2p n2 phi2 n2t vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMn2a n2 phi2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMn2b n2 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}

XMc2t c2t pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMc2p c2 n2 c2t vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMc2a c2 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMc2b c2 pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}

* wake kick
* seen = NOR(pd, seenb) and seenb = NOR(c2, seen) form a latch that pd
* clears and the first c2 after pd falls sets. spent = NOR(pd, spentb) and
* spentb = NOT(c1 AND seen OR spent) form a second, which the c1 after that
* c2 sets. kickn = NAND(c2, rst, spentb) is low only in the first phi2 after
* pd falls, and only while rst is high; the long pfet then sources about
* 10 uA into the bias line. While it does, kickp = NOT(kickn) joins a diode
* five times the OTA's 2/2 bias diode to the line, so that the line ends the
* kick near its final voltage.
XMsp1 seent pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMsp2 seen seenb seent vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMsna seen pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMsnb seen seenb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}

XMbp1 seenbt c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMbp2 seenb seen seenbt vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMbna seenb c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMbnb seenb seen vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}

XMtp1 spentt pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMtp2 spent spentb spentt vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMtna spent pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMtnb spent spentb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}

XMup1 spentbt spent vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMup2 spentb c1 spentbt vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMup3 spentb seen spentbt vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMuna spentb c1 spentbx vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMunb spentbx seen vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMunc spentb spent vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}

XMkpa kickn c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMkpb kickn rst vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMkpc kickn spentb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMkna kickn c2 kickx vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMknb kickx rst kicky vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMknc kicky spentb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMkick ibias kickn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={kick_w*kick_nf} l={kick_l} nf={kick_nf}

XMkip kickp kickn vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMkin kickp kickn vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMkd ibias ibias kd vss sky130_fd_pr__nfet_g5v0d10v5 w={kick_diode_w*kick_diode_nf} l={kick_diode_l} nf={kick_diode_nf}
XMks kd kickp vss vss sky130_fd_pr__nfet_g5v0d10v5 w={kick_switch_w*kick_switch_nf} l={kick_switch_l} nf={kick_switch_nf}

.ends sc_integrator
