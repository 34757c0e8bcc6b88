* pfet current mirror 1:1, large devices

.subckt mirror_pfet_1to1_large g out vdd
.param mirror_w=4 mirror_l=2 ref_nf=2 out_nf=2
XMref g g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={mirror_w*ref_nf} l={mirror_l} nf={ref_nf}
XMout out g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={mirror_w*out_nf} l={mirror_l} nf={out_nf}

* dummies on the output
XMd out vdd out vdd sky130_fd_pr__pfet_g5v0d10v5 w={mirror_w*2} l={mirror_l} nf=2
.ends mirror_pfet_1to1_large
