* inverter with a pull-down, sized from params.tcl

.subckt match vdd vss a y pd
.param inv_n_w=1 inv_n_l=0.5 inv_n_nf=2
.param inv_p_w=2.5 inv_p_l=0.5
+ inv_p_nf=2
.param pull_bias_w=0.5 pull_bias_l=1.0 pull_bias_nf=1

* inverter
XMn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={inv_n_w*inv_n_nf} l={inv_n_l} nf={inv_n_nf}
XMp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={inv_p_w*inv_p_nf} l={inv_p_l} nf={inv_p_nf}
XMpd y pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w={pull_bias_w*pull_bias_nf} l={pull_bias_l} nf={pull_bias_nf}

* dummies beside the inverter's nfet
XMd y vss y vss sky130_fd_pr__nfet_g5v0d10v5 w={inv_n_w*2} l={inv_n_l} nf=2
.ends match
