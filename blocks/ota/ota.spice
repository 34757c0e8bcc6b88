* load-compensated current-output OTA

.subckt ota vdd vss inp inn out ibias pd

* sizes, kept equal to blocks/ota/params.tcl
.param bias_w=2 bias_l=2 bias_nf=1
.param tail_w=2 tail_l=2 tail_nf=10
.param pair_w=3.5 pair_l=4 pair_nf=4
.param pmirror_w=1.85 pmirror_l=3 pmirror_nf=2
.param pout_w=1.85 pout_l=3 pout_nf=2
.param nmirror_w=0.6 nmirror_l=3.75 nmirror_nf=4
.param sw_bias_w=1 sw_bias_l=1 sw_bias_nf=1
.param pull_bias_w=0.5 pull_bias_l=1 pull_bias_nf=1
.param pull_p_w=0.5 pull_p_l=1 pull_p_nf=1
.param pull_n_w=0.5 pull_n_l=1 pull_n_nf=1
.param inv_n_w=1 inv_n_l=1 inv_n_nf=1
.param inv_p_w=2 inv_p_l=1 inv_p_nf=1

* bias and tail
XMsw ibias pdb nbias vss sky130_fd_pr__nfet_g5v0d10v5 w={sw_bias_w*sw_bias_nf} l={sw_bias_l} nf={sw_bias_nf}
XMbias nbias nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w={bias_w*bias_nf} l={bias_l} nf={bias_nf}
XMtail tail nbias vss vss sky130_fd_pr__nfet_g5v0d10v5 w={tail_w*tail_nf} l={tail_l} nf={tail_nf}

* input pair
XM1a pa inp tail vss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w*pair_nf} l={pair_l} nf={pair_nf}
XM1b pb inn tail vss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w*pair_nf} l={pair_l} nf={pair_nf}

* pfet mirrors
XM2a pa pa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={pmirror_w*pmirror_nf} l={pmirror_l} nf={pmirror_nf}
XM3a out pa vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={pout_w*pout_nf} l={pout_l} nf={pout_nf}
XM2b pb pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={pmirror_w*pmirror_nf} l={pmirror_l} nf={pmirror_nf}
XM3b nm pb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={pout_w*pout_nf} l={pout_l} nf={pout_nf}

* nfet mirror
XM4 nm nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w={nmirror_w*nmirror_nf} l={nmirror_l} nf={nmirror_nf}
XM5 out nm vss vss sky130_fd_pr__nfet_g5v0d10v5 w={nmirror_w*nmirror_nf} l={nmirror_l} nf={nmirror_nf}

* dummies on strips that are not a rail (gate on the rail, both channel ends on the shared strip)
XMdt tail vss tail vss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w*4} l={pair_l} nf=4
XMdl tail vss tail vss sky130_fd_pr__nfet_g5v0d10v5 w={tail_w*2} l={tail_l} nf=2
XMdb nbias vss nbias vss sky130_fd_pr__nfet_g5v0d10v5 w={bias_w*1} l={bias_l} nf=1
XMda out vdd out vdd sky130_fd_pr__pfet_g5v0d10v5 w={pmirror_w*2} l={pmirror_l} nf=2
XMdm nm vdd nm vdd sky130_fd_pr__pfet_g5v0d10v5 w={pmirror_w*2} l={pmirror_l} nf=2

* power-down
XMpb nbias pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w={pull_bias_w*pull_bias_nf} l={pull_bias_l} nf={pull_bias_nf}
XMppa pa pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={pull_p_w*pull_p_nf} l={pull_p_l} nf={pull_p_nf}
XMppb pb pdb vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={pull_p_w*pull_p_nf} l={pull_p_l} nf={pull_p_nf}
XMpn nm pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w={pull_n_w*pull_n_nf} l={pull_n_l} nf={pull_n_nf}
XMin pdb pd vss vss sky130_fd_pr__nfet_g5v0d10v5 w={inv_n_w*inv_n_nf} l={inv_n_l} nf={inv_n_nf}
XMip pdb pd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={inv_p_w*inv_p_nf} l={inv_p_l} nf={inv_p_nf}

.ends ota
