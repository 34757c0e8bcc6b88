* nfet current mirror 1:2, small devices

.subckt mirror_nfet_1to2_small g out vss
.param mirror_w=1 mirror_l=1 ref_nf=2 out_nf=4
XMref g g vss vss sky130_fd_pr__nfet_g5v0d10v5 w={mirror_w*ref_nf} l={mirror_l} nf={ref_nf}
XMout out g vss vss sky130_fd_pr__nfet_g5v0d10v5 w={mirror_w*out_nf} l={mirror_l} nf={out_nf}
.ends mirror_nfet_1to2_small
