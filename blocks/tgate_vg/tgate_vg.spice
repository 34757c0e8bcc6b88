* transmission gate of the virtual-ground side, sized so that the channel
* charges of its nfet and pfet cancel at vcm; closed while ctl is high

.subckt tgate_vg a b ctl vdd vss

* sizes, kept equal to blocks/tgate_vg/params.tcl
.param switch_n_w=1 switch_n_l=0.5 switch_n_nf=1
.param switch_p_w=1.5 switch_p_l=0.5 switch_p_nf=1
.param inv_n_w=0.5 inv_n_l=1 inv_n_nf=1
.param inv_p_w=1 inv_p_l=1 inv_p_nf=1

* switch
XMn a ctl b vss sky130_fd_pr__nfet_g5v0d10v5 w={switch_n_w*switch_n_nf} l={switch_n_l} nf={switch_n_nf}
XMp a ctlb b vdd sky130_fd_pr__pfet_g5v0d10v5 w={switch_p_w*switch_p_nf} l={switch_p_l} nf={switch_p_nf}

* inverter for the pfet's gate
XMin ctlb ctl vss vss sky130_fd_pr__nfet_g5v0d10v5 w={inv_n_w*inv_n_nf} l={inv_n_l} nf={inv_n_nf}
XMip ctlb ctl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={inv_p_w*inv_p_nf} l={inv_p_l} nf={inv_p_nf}

.ends tgate_vg
