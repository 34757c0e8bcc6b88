integrator transfers around the OTA with Cout of 1, 2, 3 and 4 pF

.param period=1u edge=1n gap=20n cload=0.5p
.param high={period/2 - gap - edge}
.param unit=11 cout_1p=22.2 cout_2p=31.46 cout_3p=38.57 cout_4p=44.56

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm vcm 0 {vdd/2}
Vpd pd 0 0

* clocks, high = closed, and a reset through the first period
Vphi1 phi1 0 pulse(0 {vdd} {gap/2} {edge} {edge} {high} {period})
Vphi2 phi2 0 pulse(0 {vdd} {period/2 + gap/2} {edge} {edge} {high} {period})
Vrst rst 0 pwl(0 {vdd} {period - gap/2} {vdd} {period - gap/2 + edge} 0)

* Every copy's vin - vcm is the step bench's times Cout/(4 Cin), so that each
* output walks the step bench's staircase within vcm +- 0.75 V. With 4 pF the
* input reaches vcm +- 2.0 V, past the supplies, which the ideal switches pass.
Vin1 vin1 vcm pwl(0 -0.5
+ {4*period} -0.5 {4*period + edge} 0.5
+ {10*period} 0.5 {10*period + edge} -0.5
+ {11*period} -0.5 {11*period + edge} -0.2
+ {12*period} -0.2 {12*period + edge} 0.2)
Vin2 vin2 vcm pwl(0 -1.0
+ {4*period} -1.0 {4*period + edge} 1.0
+ {10*period} 1.0 {10*period + edge} -1.0
+ {11*period} -1.0 {11*period + edge} -0.4
+ {12*period} -0.4 {12*period + edge} 0.4)
Vin3 vin3 vcm pwl(0 -1.5
+ {4*period} -1.5 {4*period + edge} 1.5
+ {10*period} 1.5 {10*period + edge} -1.5
+ {11*period} -1.5 {11*period + edge} -0.6
+ {12*period} -0.6 {12*period + edge} 0.6)
Vin4 vin4 vcm pwl(0 -2.0
+ {4*period} -2.0 {4*period + edge} 2.0
+ {10*period} 2.0 {10*period + edge} -2.0
+ {11*period} -2.0 {11*period + edge} -0.8
+ {12*period} -0.8 {12*period + edge} 0.8)

* ideal switches, the CS switch closed while phi2 is low
.model closed_high sw vt={vdd/2} vh=0.1 ron=100 roff=1e12

* Cin and CS are two 11 um units each. Each Cout is one square capacitor
* whose side gives its value at tt by the area and perimeter terms of the
* kit's ngspice model card (2.0 fF/um2 and 0.19 fF/um on the side less
* 0.025 um): 22.2 um (1.0003 pF), 31.46 um (2.0002 pF), 38.57 um (3.0007 pF)
* and 44.56 um (4.0006 pF). The continuous model that sign-off simulates has
* an area term alone (2.0 fF/um2 on the side plus 0.15 um) and gives each of
* them 0.05% to 0.1% less.

* Cout 1 pF
Xota1 vdd vss vcm vg1 out1 ibias1 pd ota
Iref1 vdd ibias1 {1u*iref_scale}
XCin1a right1 left1 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCin1b right1 left1 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCout1 vg1 out1 sky130_fd_pr__cap_mim_m3_1 w={cout_1p} l={cout_1p}
XCs1a csn1 out1 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCs1b csn1 out1 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
S1_1 vin1 left1 phi1 0 closed_high
S2_1 right1 vcm phi1 0 closed_high
S3_1 left1 vcm phi2 0 closed_high
S4_1 right1 vg1 phi2 0 closed_high
Srst1 vg1 out1 rst 0 closed_high
Scs1 csn1 vcm vdd phi2 closed_high
Sreset1 load1 vcm phi1 0 closed_high
Sload1 load1 out1 phi2 0 closed_high
Cload1 load1 0 {cload}

* Cout 2 pF
Xota2 vdd vss vcm vg2 out2 ibias2 pd ota
Iref2 vdd ibias2 {1u*iref_scale}
XCin2a right2 left2 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCin2b right2 left2 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCout2 vg2 out2 sky130_fd_pr__cap_mim_m3_1 w={cout_2p} l={cout_2p}
XCs2a csn2 out2 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCs2b csn2 out2 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
S1_2 vin2 left2 phi1 0 closed_high
S2_2 right2 vcm phi1 0 closed_high
S3_2 left2 vcm phi2 0 closed_high
S4_2 right2 vg2 phi2 0 closed_high
Srst2 vg2 out2 rst 0 closed_high
Scs2 csn2 vcm vdd phi2 closed_high
Sreset2 load2 vcm phi1 0 closed_high
Sload2 load2 out2 phi2 0 closed_high
Cload2 load2 0 {cload}

* Cout 3 pF
Xota3 vdd vss vcm vg3 out3 ibias3 pd ota
Iref3 vdd ibias3 {1u*iref_scale}
XCin3a right3 left3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCin3b right3 left3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCout3 vg3 out3 sky130_fd_pr__cap_mim_m3_1 w={cout_3p} l={cout_3p}
XCs3a csn3 out3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCs3b csn3 out3 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
S1_3 vin3 left3 phi1 0 closed_high
S2_3 right3 vcm phi1 0 closed_high
S3_3 left3 vcm phi2 0 closed_high
S4_3 right3 vg3 phi2 0 closed_high
Srst3 vg3 out3 rst 0 closed_high
Scs3 csn3 vcm vdd phi2 closed_high
Sreset3 load3 vcm phi1 0 closed_high
Sload3 load3 out3 phi2 0 closed_high
Cload3 load3 0 {cload}

* Cout 4 pF
Xota4 vdd vss vcm vg4 out4 ibias4 pd ota
Iref4 vdd ibias4 {1u*iref_scale}
XCin4a right4 left4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCin4b right4 left4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCout4 vg4 out4 sky130_fd_pr__cap_mim_m3_1 w={cout_4p} l={cout_4p}
XCs4a csn4 out4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
XCs4b csn4 out4 sky130_fd_pr__cap_mim_m3_1 w={unit} l={unit}
S1_4 vin4 left4 phi1 0 closed_high
S2_4 right4 vcm phi1 0 closed_high
S3_4 left4 vcm phi2 0 closed_high
S4_4 right4 vg4 phi2 0 closed_high
Srst4 vg4 out4 rst 0 closed_high
Scs4 csn4 vcm vdd phi2 closed_high
Sreset4 load4 vcm phi1 0 closed_high
Sload4 load4 out4 phi2 0 closed_high
Cload4 load4 0 {cload}

.control
* The settling script looks its vectors up in the plot on every point, and
* runs about eight times faster with only these saved.
save phi2 out1 out2 out3 out4
tran 0.5n 13u
let settle_clock = v(phi2)
let settle_high = vecmax(v(phi2))
set settle_from = 1u

* worst transfer of each copy
let settle_out = v(out1)
source $ROOT/benches/measure/settling.sp
let settling_1p_ns = settling_ns
let settle_out = v(out2)
source $ROOT/benches/measure/settling.sp
let settling_2p_ns = settling_ns
let settle_out = v(out3)
source $ROOT/benches/measure/settling.sp
let settling_3p_ns = settling_ns
let settle_out = v(out4)
source $ROOT/benches/measure/settling.sp
let settling_4p_ns = settling_ns

* time constant of each copy on the last transfer, a step of 0.1 V
set tau_from = 12.5105u
set tau_to = 12.988u
let tau_out = v(out1)
source $ROOT/benches/measure/tau.sp
let tau_1p_ns = tau_ns
let tau_out = v(out2)
source $ROOT/benches/measure/tau.sp
let tau_2p_ns = tau_ns
let tau_out = v(out3)
source $ROOT/benches/measure/tau.sp
let tau_3p_ns = tau_ns
let tau_out = v(out4)
source $ROOT/benches/measure/tau.sp
let tau_4p_ns = tau_ns
print tau_1p_ns
print tau_2p_ns
print tau_3p_ns
print tau_4p_ns

* spread over Cout
let sweep_count = 0
let sweep_count = length(settling_1p_ns) + length(settling_2p_ns) + length(settling_3p_ns) + length(settling_4p_ns)
if sweep_count <> 4
  echo "cout_sweep.sp: error: a settling time of the four copies is missing"
  quit 1
end
let sweep = vector(4)
let sweep[0] = settling_1p_ns
let sweep[1] = settling_2p_ns
let sweep[2] = settling_3p_ns
let sweep[3] = settling_4p_ns
let sweep_least = vecmin(sweep)
let sweep_most = vecmax(sweep)
if sweep_least <= 0
  echo "cout_sweep.sp: error: a settling time of the four copies is not positive"
  quit 1
end
let settling_spread_pct = 100*(sweep_most - sweep_least)/sweep_least
print settling_1p_ns
print settling_2p_ns
print settling_3p_ns
print settling_4p_ns
print settling_spread_pct
.endc
.end
