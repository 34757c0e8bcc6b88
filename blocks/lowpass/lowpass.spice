* second-order switched-capacitor low-pass filter with power-down

.subckt lowpass vdd vss vin vcm phi1 phi2 rst pd ibias out

* sizes, kept equal to blocks/lowpass/params.tcl
.param gate_n_w=1 gate_n_l=1 gate_n_nf=1
.param gate_p_w=2 gate_p_l=1 gate_p_nf=1
.param delay_n_w=0.42 delay_n_l=4 delay_n_nf=1
.param delay_p_w=0.42 delay_p_l=4 delay_p_nf=1
.param load_n_w=2 load_n_l=2 load_n_nf=1
.param load_p_w=4 load_p_l=2 load_p_nf=1

* amplifiers, one bias line for both
Xota1 vdd vss vcm vg1 v1 ibias pd ota
Xota2 vdd vss vcm vg2 out ibias pd ota

* capacitors
Xcaps vg1 v1 vg2 out r1 c1l r1 c5l r2 c4l r2 c6r cs1n v1 cs2n out vss lowpass_caps

* first integrator, C1 and C5 share the right plate r1
Xs1 vin c1l s2 vdd vss tgate
Xs2 c1l vcm s1 vdd vss tgate
Xs3 out c5l s1 vdd vss tgate
Xs4 c5l vcm s2 vdd vss tgate
Xs5 r1 vcm c1 vdd vss tgate_vg
Xs6 r1 vg1 c2 vdd vss tgate_vg

* second integrator, C4 and C6 share the plate r2
Xs7 v1 c4l s1 vdd vss tgate
Xs8 c4l vcm s2 vdd vss tgate
Xs9 r2 vg2 c1 vdd vss tgate_vg
Xs10 r2 vcm c2 vdd vss tgate_vg
Xs11 c6r out s1 vdd vss tgate
Xs12 c6r vcm s2 vdd vss tgate

* reset, park and CS switches
Xrst1 vg1 v1 rst vdd vss tgate
Xrst2 vg2 out rst vdd vss tgate
Xpark out vcm pd vdd vss tgate
Xcs1 cs1n vcm n2 vdd vss tgate
Xcs2 cs2n vcm n1 vdd vss tgate

* clock gating
* nK = NOR(phiK, pd) is the clock's complement and low in power-down, and
* drives the CS switch of the other OTA; cK = NOR(nK, pd) drives the
* virtual-ground-side switches of the phase.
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

* signal-side clocks
* sK = OR(cK, cK delayed) rises with cK and falls a few ns after it, so the
* virtual-ground-side switches are open before the signal side lets go.
* The slow inverter dKa charges the gates of the wide inverter dKb.
XMd1ap d1a c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={delay_p_w*delay_p_nf} l={delay_p_l} nf={delay_p_nf}
XMd1an d1a c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={delay_n_w*delay_n_nf} l={delay_n_l} nf={delay_n_nf}
XMd1bp d1b d1a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={load_p_w*load_p_nf} l={load_p_l} nf={load_p_nf}
XMd1bn d1b d1a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={load_n_w*load_n_nf} l={load_n_l} nf={load_n_nf}
XMm1t m1t c1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMm1p m1 d1b m1t vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMm1a m1 c1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMm1b m1 d1b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMs1p s1 m1 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMs1n s1 m1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}

XMd2ap d2a c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={delay_p_w*delay_p_nf} l={delay_p_l} nf={delay_p_nf}
XMd2an d2a c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={delay_n_w*delay_n_nf} l={delay_n_l} nf={delay_n_nf}
XMd2bp d2b d2a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={load_p_w*load_p_nf} l={load_p_l} nf={load_p_nf}
XMd2bn d2b d2a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={load_n_w*load_n_nf} l={load_n_l} nf={load_n_nf}
XMm2t m2t c2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMm2p m2 d2b m2t vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMm2a m2 c2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMm2b m2 d2b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}
XMs2p s2 m2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={gate_p_w*gate_p_nf} l={gate_p_l} nf={gate_p_nf}
XMs2n s2 m2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={gate_n_w*gate_n_nf} l={gate_n_l} nf={gate_n_nf}

.ends lowpass

* unit-capacitor array of the filter, top plates first; typed out by
* blocks/lowpass/caps.tcl from blocks/lowpass/params.tcl

.subckt lowpass_caps ca_top ca_bottom cb_top cb_bottom c1_top c1_bottom c5_top c5_bottom
+ c4_top c4_bottom c6_top c6_bottom cs1_top cs1_bottom cs2_top cs2_bottom dummy

* sizes, kept equal to blocks/lowpass/params.tcl
.param ca_w=11 ca_l=11 ca_units=23
.param cb_w=11 cb_l=11 cb_units=19
.param c1_w=11 c1_l=11 c1_units=2
.param c5_w=11 c5_l=11 c5_units=2
.param c4_w=11 c4_l=11 c4_units=4
.param c6_w=11 c6_l=11 c6_units=4
.param cs1_w=11 cs1_l=11 cs1_units=2
.param cs2_w=11 cs2_l=11 cs2_units=2

* CA
XCA_1 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_2 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_3 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_4 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_5 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_6 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_7 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_8 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_9 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_10 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_11 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_12 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_13 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_14 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_15 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_16 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_17 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_18 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_19 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_20 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_21 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_22 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}
XCA_23 ca_top ca_bottom sky130_fd_pr__cap_mim_m3_1 w={ca_w} l={ca_l}

* CB
XCB_1 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_2 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_3 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_4 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_5 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_6 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_7 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_8 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_9 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_10 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_11 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_12 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_13 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_14 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_15 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_16 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_17 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_18 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}
XCB_19 cb_top cb_bottom sky130_fd_pr__cap_mim_m3_1 w={cb_w} l={cb_l}

* C1
XC1_1 c1_top c1_bottom sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l}
XC1_2 c1_top c1_bottom sky130_fd_pr__cap_mim_m3_1 w={c1_w} l={c1_l}

* C5
XC5_1 c5_top c5_bottom sky130_fd_pr__cap_mim_m3_1 w={c5_w} l={c5_l}
XC5_2 c5_top c5_bottom sky130_fd_pr__cap_mim_m3_1 w={c5_w} l={c5_l}

* C4
XC4_1 c4_top c4_bottom sky130_fd_pr__cap_mim_m3_1 w={c4_w} l={c4_l}
XC4_2 c4_top c4_bottom sky130_fd_pr__cap_mim_m3_1 w={c4_w} l={c4_l}
XC4_3 c4_top c4_bottom sky130_fd_pr__cap_mim_m3_1 w={c4_w} l={c4_l}
XC4_4 c4_top c4_bottom sky130_fd_pr__cap_mim_m3_1 w={c4_w} l={c4_l}

* C6
XC6_1 c6_top c6_bottom sky130_fd_pr__cap_mim_m3_1 w={c6_w} l={c6_l}
XC6_2 c6_top c6_bottom sky130_fd_pr__cap_mim_m3_1 w={c6_w} l={c6_l}
XC6_3 c6_top c6_bottom sky130_fd_pr__cap_mim_m3_1 w={c6_w} l={c6_l}
XC6_4 c6_top c6_bottom sky130_fd_pr__cap_mim_m3_1 w={c6_w} l={c6_l}

* CS1
XCS1_1 cs1_top cs1_bottom sky130_fd_pr__cap_mim_m3_1 w={cs1_w} l={cs1_l}
XCS1_2 cs1_top cs1_bottom sky130_fd_pr__cap_mim_m3_1 w={cs1_w} l={cs1_l}

* CS2
XCS2_1 cs2_top cs2_bottom sky130_fd_pr__cap_mim_m3_1 w={cs2_w} l={cs2_l}
XCS2_2 cs2_top cs2_bottom sky130_fd_pr__cap_mim_m3_1 w={cs2_w} l={cs2_l}

.ends lowpass_caps
