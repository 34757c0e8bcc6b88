* pfet current mirror 1:4, small devices

.subckt mirror_pfet_1to4_small g out vdd
.param mirror_w=1 mirror_l=1 ref_nf=2 out_nf=8
XMref g g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={mirror_w*ref_nf} l={mirror_l} nf={ref_nf}
XMout out g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={mirror_w*out_nf} l={mirror_l} nf={out_nf}
.ends mirror_pfet_1to4_small
