* schematics of the generated ring-check layouts

.param finger_w=1 finger_l=0.5
.param pair_nf=2

.subckt closed_nfet d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} nf=1
.ends closed_nfet

.subckt closed_pfet d g s vdd
XM1 d g s vdd sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l}
.ends closed_pfet

.subckt tap_gap d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} nf=1
.ends tap_gap

.subckt tap_gap_pfet d g s vdd
XM1 d g s vdd sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l} nf=1
.ends tap_gap_pfet

.subckt strap_gap d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} nf=1
.ends strap_gap

.subckt neck d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} nf=1
.ends neck

.subckt neck_pfet d g s vdd
XM1 d g s vdd sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l} nf=1
.ends neck_pfet

.subckt no_ring d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} nf=1
.ends no_ring

.subckt wrong_nfet d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} nf=1
.ends wrong_nfet

.subckt wrong_pfet d g s vdd
XM1 d g s vdd sky130_fd_pr__pfet_g5v0d10v5 w={finger_w} l={finger_l} nf=1
.ends wrong_pfet

.subckt hier_ring_top d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} nf=1
.ends hier_ring_top

* both fingers of the array as one instance
.subckt hier_siblings d g s vdd
XM1 d g s vdd sky130_fd_pr__pfet_g5v0d10v5
+ w={finger_w*pair_nf} l={finger_l}
+ nf={pair_nf}
.ends hier_siblings

.subckt hier_outside d g s vdd
XM1 d g s vdd sky130_fd_pr__pfet_g5v0d10v5 w={finger_w*pair_nf} l={finger_l} nf={pair_nf}
.ends hier_outside

* one_finger is defined in fingers.spice
.subckt abutting d g s vss
X1 d g s vss one_finger
X2 d g s vss one_finger
.ends abutting

.subckt abutting_gap d g s vss
X1 d g s vss one_finger
X2 d g s vss one_finger
.ends abutting_gap

* the dummy on the rail is left out, the finger tied on its drain is not
.subckt dummies d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} nf=1
XMd d vss d vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} nf=1
.ends dummies

.subckt two_fingers d g s vss
X1 d g s vss fingers count=2
.ends two_fingers

.subckt fingers d g s vss count=1
.param local_nf={count}
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w*local_nf} l={finger_l} nf={local_nf}
.ends fingers

.subckt empty_ring vss
.ends empty_ring

.subckt mim_units top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC3 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC4 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends mim_units

.subckt undefined_subcell d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w={finger_w} l={finger_l} nf=1
.ends undefined_subcell

.subckt one_sided_gate d g s vss
XM1 d g s vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1
.ends one_sided_gate

.subckt capm_alone top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends capm_alone
