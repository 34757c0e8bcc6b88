# OTA sizing study

The sizing of the OTA is chosen on the schematic with `study/ota_sizing/sweep.tcl` and confirmed
on the extracted layout with `study/ota_sizing/extracted.sh` (ngspice-45, sky130A from
`$PDK_ROOT`, one thread per run). The sweep runs the project's own benches `benches/ota_ac.sp`
and `benches/ota_offset.sp`, and on request the study's transfer-phase bench
`study/ota_sizing/transfer.sp`, on a copy of `blocks/ota/ota.spice` with each candidate's sizes,
at the five CI corners of `signoff/sc_integrator.limits.toml`. In the loop-gain and transfer
runs, 15 fF of wiring is placed from each mirror node (`pa`, `pb`, `nm`) to ground unless a
`-wiring` value is given. `-transfer ss_hot` runs the transfer bench at the named corners and
`-transfer all` at every corner. RUNDIR is any empty folder, and no figure depends on it, nor on
the number of runs at a time. The candidates are listed in `chosen.tcl` (the block as drawn,
named `chosen`, and the sizings it is compared with), `nm_level.tcl`, `resize.tcl` to
`resize4.tcl`, `grid.tcl`, `local.tcl` and `after_layout.tcl`.

`study/ota_sizing/extracted.sh RUNDIR NAME GROUP.KEY=VALUE ...` copies the project into
RUNDIR/NAME, sets the given sizes in `params.tcl` and in the schematic, builds the layout and
runs `signoff sim` on the extracted OTA: the transfer bench through
`study/ota_sizing/transfer.toml` and `ota_ac` through `signoff/sc_integrator.toml`, at every CI
corner. It prints the worst settling time of each corner, every gain and every phase margin.
Offsets over 200 samples come from `signoff sim signoff/sc_integrator.toml ota_offset --samples
200` in the same copy, and over other and more seeds from `study/ota_sizing/offset_stats.tcl`
(section "Offset over many samples"). `tclsh study/ota_sizing/wiring.tcl NETLIST` prints the extracted wiring of
each net.

Each table below names the command that printed it. The tables of the sections "Transfer phase"
and "Tables of the resize" were printed on 2026-12-25 by the scripts as committed with them, six
runs at a time. The four `resize` candidate files were then written as calls of `size_grid` of
`sweep.tcl`, which gives exactly the candidates, names and sizes of the loops they held when the
tables were printed. The tables of the section "Tables before the resize" keep the columns and candidate names
of their time, which that section gives.

| column | meaning |
| --- | --- |
| gain_dB, phase_margin_deg, unity_gain_MHz | figures of `benches/measure/loop_gain.sp` with the output at vcm |
| +0.75V_dB, -0.75V_dB | loop gain with the output held 0.75 V above or below vcm and both inputs at vcm |
| settling_ns | worst settling time to 0.1% of the transfer bench, from `benches/measure/settling.sp` |
| I0_uA, ota_uA | tail current, and supply current of the OTA without the 1 uA reference |
| pelgrom | 3-sigma offset in mV from the operating point and the kit's threshold-mismatch coefficients |
| systematic_mV | `offset_mv` of the run without mismatch |
| pelgrom + \|systematic\| | the sum of the two, largest over the corners, as an estimate of the worse of mean ± 3 sigma |
| mean_mV, 3sigma_mV | mean and 3 sigma about the mean of `offset_mv` over the mismatch samples (seeds 1 to N) |

The wiring on the schematic is lumped to ground, and the schematic has no junction
capacitance, so a schematic run needs more wiring than the layout carries to match the extracted
OTA. With the floorplan of this resize and the cells as drawn before their in-cell change,
20 fF per node matched the extracted phase margin at ff_cold within 0.45 degrees at 8 and 12
tail fingers of the sizing before the resize (61.20 and 59.96 degrees extracted, 60.85 and
59.55 degrees on the schematic), and the schematic settled 6% faster at ss_hot (353.9 and
262.8 ns extracted, 334.1 and 247.7 ns on the schematic). The schematic figures are
`before_resize` of `chosen.tcl` and `pair3.5x3_pfet1.25x2.4_nfet0.75x3_tail12` of `resize3.tcl`,
both with `-wiring 20f -transfer ss_hot`. Every choice was then made on the extracted OTA.

## How the sizing was reached

### Before layout

The first sizing (`before_layout` in `chosen.tcl`) was chosen with 15 fF per mirror node from
the 480 candidates of `grid.tcl` and then the 144 of `local.tcl` around its best rows, all with
the tail at 6 fingers (section "Grids"). It had the pair at 16/2.5 um per side and the pfets at
1.25/2.7 um per finger, and it met phase margin and offset at every CI corner (the
`before_layout` rows of the first table of section "Tables before the resize"), as design review
R3 asks before layout.

### After layout

The drawn layout carries more wiring on `pa`, `pb` and `nm` than the 15 fF planned. With the
first sizing the extracted OTA gave 54.29 degrees at ff_cold, below the 55-degree row
(`signoff sim signoff/sc_integrator.toml ota_ac --corner ff_cold` on the layout drawn with those
sizes). The sizing was then chosen again with 25 fF per mirror node over the 72 candidates of
`after_layout.tcl` (section "Sizing after layout"). The chosen row has the highest least phase
margin of those that keep 46 dB of gain at vcm, 9 MHz of unity-gain frequency at every corner
and a Pelgrom offset of 13 mV or less. It was drawn until the resize for the transfer phase and
is `before_resize` in `chosen.tcl`.
With 25 fF per node it keeps about 3 degrees more phase margin at ff_cold than the first sizing
(section "25 fF of wiring per mirror node").

Over 200 samples on the schematic (section "200 mismatch samples"), mean - 3 sigma of that
sizing lies beyond -12.5 mV at every corner except ss_cold, and the mean is most negative at
ff_hot, where the 3 sigma alone exceeds 12.5 mV. Design review R18 sets 12.5 mV on both sides
over 200 extracted samples, so on these figures the resize had to lower both the mean and the
3 sigma.

### Resize for the transfer phase

The tail ratio, the phase margin at 0.5 pF, the gain at the ends of the output range and the
offset were chosen together, with the integrator's transfer phase as the measure of the tail
(section "Transfer phase"). The targets were a worst settling of 330 ns at every CI corner on
the extracted OTA, 57 degrees of phase margin, 42 dB of gain with `out` at vcm ± 0.75 V, and
mean - 3 sigma and mean + 3 sigma within 12.5 mV over 200 extracted samples (design review R17,
R18).

The sizing before the resize settled in 353.9 ns at ss_hot on the extracted OTA with 8 tail
fingers and missed 330 ns. Settling at ss_hot is set by gm1 there: the worst transfer first
slews and then settles with a time constant of the transfer-phase load over beta gm1.

The schematic sweeps of section "Resize" then mapped the trade. At a fixed wiring, a larger
mirror or a wider pair buys offset only with phase margin, about 0.3 mV of Pelgrom offset per
degree (`resize.tcl` and `resize2.tcl` at 15 fF). More tail current is the cheapest lever for
offset (gm1 rises faster than gm2), but it lowers the gain at vcm + 0.75 V, where M3a nears the
edge of saturation at ss_hot, so the pfet mirrors were widened from 1.25 um to 1.5 um per
finger with it (`resize3.tcl`). Raising `nm` towards vcm lowers the mean, but costs M5 its
headroom at vcm - 0.75 V (`resize4.tcl` and section "Level of nm").

The phase margin that the offset needed came from the layout. The new floorplan brought the
routing of each mirror node outside its cells down to 1.3 fF to 2.6 fF, and the in-cell change of
the generators (diode drains that rise straight to their gate track, one shared drain bus per
side in the two-row pair, narrower gate heads) brought the cells' own share down by a third.
The extracted mirror nodes went from 20.7 fF to 22.0 fF before the resize to 11.5 fF to 13.4 fF.
At the sizing before the resize the floorplan alone raised the extracted phase margin at ff_cold
from 58.71 to 61.20 degrees, and the in-cell change added 2.2 degrees at the sizing of `c10`
(`c10` and `d10` below).

The extracted candidates, all with the pfets at 1.5 um per finger and 10 tail fingers, each
built and run with `study/ota_sizing/extracted.sh` on 2026-12-25:

| run | pair w/l | pfet l | nfet mirror w/l | cells | least phase margin | settling at ss_hot | least gain | worst of mean ± 3 sigma, 200 samples |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| c10 | 3.5/3.5 | 2.7 | 0.75/3.5 | before the in-cell change | 57.67 ff_cold | 305.3 ns | 43.13 dB | -13.82 mV ff_hot |
| d10 | 3.5/3.5 | 2.7 | 0.75/3.5 | as drawn | 59.87 ff_cold | 310.5 ns | 43.13 dB | - |
| e10 | 3.5/3.5 | 3 | 0.75/3.5 | as drawn | 57.55 ff_cold | 305.9 ns | 43.59 dB | -12.55 mV ff_hot |
| f10 | 3.5/3.5 | 3 | 0.75/4 | as drawn | 56.62 ff_cold | 303.5 ns | 43.28 dB | - |
| g10 | 3.5/4 | 3 | 0.75/3.5 | as drawn | 58.26 ff_cold | 320.1 ns | 43.17 dB | -11.56 mV ff_hot |

`g10` meets every target and is the sizing drawn now. The longer pair (L = 4 um) lowers the
pair's own offset and the unity-gain frequency at ff_cold, which returns the phase margin that
the pfets at L = 3 um took, and it lowers gm1 at ss_hot, which the 330 ns target still allows.
The mean offset at ff_hot fell with the longer devices, from -2.29 mV (`c10`) through -1.71 mV
(`e10`) to -1.25 mV (`g10`).
`c10` was built with `extracted.sh c10 pair.l=3.5 pmirror.w=1.5 pmirror.l=2.7 pout.w=1.5
pout.l=2.7 nmirror.l=3.5 tail.nf=10` before the in-cell change of the generators. `d10` to `g10`
used the generators as committed with this study.

### Shape of the sizing

* The pair is 14/4 um per side. A wider pair gives more gm1 per tail current and settles faster,
  but its drain capacitance on `pa` and `pb` and the higher unity-gain frequency cost phase
  margin: in `resize.tcl`, with the pfets at 1.25/2.4 um and 8 tail fingers, each micrometre
  per finger from 4 um to 7 um cost 1.7 to 2.8 degrees. A longer pair of the same width
  adds gate area, which lowers its own offset, at no cost on the mirror nodes.
* The pfets are 1.5/3 um per finger. The pfet mirror's share of the offset falls as 1/L at a
  fixed current, while the mirror pole falls with the gate area. The width of 1.5 um keeps M3a
  saturated at vcm + 0.75 V at ss_hot with ten tail fingers.
* The nfet mirror is 0.75/3.5 um per finger. Its node adds a pole in the M1b half of the signal
  path only. Its W/L sets `nm`, one gate-source voltage of M4, and the headroom of M5 at
  vcm - 0.75 V (section "Level of nm").
* The tail is ten fingers of the bias diode (section "Tail current").

### Tail current

The tail ratio sets I0 as a whole number of bias fingers, and an even count keeps the bias
mirror in common centroid around one reference finger. Ten is the least even count at which
the worst transfer settles within 330 ns at every CI corner on the extracted OTA: 320.1 ns at
ss_hot, against 374.5 ns with eight (section "Transfer phase"). Twelve settles in 282.5 ns but
lowers the gain at vcm + 0.75 V at ss_hot to 41.39 dB, below the 42 dB target. The OTA draws
19.60 uA at tt and 24.01 uA at ff_hot without the reference (`signoff sim
study/ota_sizing/transfer.toml drains`, `doc/ota.rst`).

## Transfer phase

`study/ota_sizing/transfer.sp` places the OTA in the integrator's transfer phase: Cin of
0.5 pF switched as in the parasitic-insensitive integrator, Cout of 2 pF from the inverting input
to `out`, 0.1 pF of top-plate parasitic at the inverting input, CS of 0.5 pF from `out` to vcm
connected only while `phi2` is low, and a 0.5 pF sampling capacitor reset to vcm in `phi1` and
joined to `out` in `phi2`. The switches are ngspice switches of 2 kOhm, because the bench sizes
the OTA and is not a specification bench. The clocks run at 1 MHz with 1 ns edges and 20 ns
between the phases. `rst` holds Cout shorted through the first `phi1`. `vin` then steps
so that `out` goes from vcm to vcm - 0.75 V in three transfers with `vin` at vcm - 1.0 V, back to
vcm + 0.75 V in six with `vin` at vcm + 1.0 V, and once more with `vin` at vcm - 1.0 V from
vcm + 0.75 V, followed by one transfer each with `vin` at vcm - 0.4 V and vcm + 0.4 V. The first
transfer up starts from vcm - 0.75 V and the first one down after it from vcm + 0.75 V, as the
specification's range asks.

`benches/measure/settling.sp` measures every transfer from the 50% point of `phi2` rising to
the last exit from a band of 0.1% of the transfer's step around the value 2 ns before `phi2`
starts to fall, and prints the worst as `settling_ns`. A transfer still outside the band within
10 ns of that point counts as not settled and is reported as the phase length plus 1 ns.
`tests/tcl/settling.test` holds its tests on synthetic waveforms.

The worst transfer at every corner is the one from vcm + 0.5 V to vcm + 0.75 V with `vin` at
vcm + 1.0 V. The sampling capacitor arrives at vcm and pulls `out` towards vcm, and Cin's left
plate falls by 1 V, so `out` first moves the wrong way before the OTA slews it back. Transfers
towards vcm start with a smaller wrong-way move and settle faster.

### Hand calculation at tt

With gm1 = 54.1 uS and I0 = 9.77 uA at tt (operating point of the schematic, `ac_tt.log` of
`chosen` in the run of section "Chosen sizing"), and the OTA's input capacitance taken as half
the pair's gate capacitance, about 0.06 pF, the charge balance when `phi2` closes puts `out`
0.60 V lower and the inverting input 0.64 V lower. `out` must then travel from vcm - 0.10 V to
vcm + 0.75 V. The load on `out` is 0.55 pF (sampling capacitor and output node) plus Cout in
series with Cin and the input's 0.16 pF, in all 1.05 pF, and beta is 2/2.66 = 0.75. The OTA
slews at I0 / 1.05 pF = 9.3 V/us until the input lies within I0/gm1 = 0.18 V, which takes 65 ns,
and then settles from 0.24 V to 0.25 mV with tau = 1.05 pF / (0.75 gm1) = 25.7 ns, which takes
177 ns. The sum, 242 ns, lies 9% above the 222.2 ns that the bench gives on the extracted OTA
at tt.

### Tail ratio on the extracted OTA

`study/ota_sizing/extracted.sh RUNDIR NAME pair.l=4 pmirror.w=1.5 pout.w=1.5 pmirror.l=3
pout.l=3 nmirror.l=3.5 tail.nf=N`, 2026-12-25. Ten fingers is the sizing as drawn, and its
figures are those of `signoff sim study/ota_sizing/transfer.toml transfer` on the signed-off
layout. Settling in ns:

| tail fingers | tt | ss_cold | ss_hot | ff_hot | ff_cold | least phase margin | least gain |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 8 | 260.7 | 279.2 | 374.5 | 264.9 | 193.4 | 58.96 ff_cold | 44.86 dB ss_hot +0.75 V |
| 10 | 222.2 | 235.5 | 320.1 | 228.4 | 165.5 | 58.26 ff_cold | 43.17 dB ss_hot +0.75 V |
| 12 | 196.5 | 206.3 | 282.5 | 203.8 | 146.8 | 57.82 ff_cold | 41.39 dB ss_hot +0.75 V |

### b/2

The b/2 fault draws one output finger instead of two for M3a and M3b. With ten tail fingers
(`extracted.sh ... tail.nf=10 pout.nf=1`, 2026-12-25) the transfer bench gives, in ns:

| tt | ss_cold | ss_hot | ff_hot | ff_cold |
| --- | --- | --- | --- | --- |
| 442.4 | 456.0 | 481.0, not settled within the phase | 445.5 | 351.5 |

The fault misses 400 ns at every CI corner except ff_cold. With b/2 the output current and the
slew rate halve, and the phase margin rises to 72.78 degrees or more. Where the faulted transfer
settles, it takes 1.9 to 2.1 times as long as with b = 1.

## Offset over many samples

`study/ota_sizing/offset_stats.tcl` runs `benches/ota_offset.sp` on a netlist of the OTA with
mismatch on, one run per seed from a first seed, one thread per run, with the kit header that
`signoff` writes, and prints the mean, the sample sigma, mean - 3 sigma and mean + 3 sigma at
each corner. `-windows 40 200` adds the same figures over disjoint windows of the run in seed
order, judged as the CI row judges its samples. `-groups` runs the deck again with the mismatch
of one device group only. A run that fails, or a log without exactly one readable `offset_mv`,
stops the script with an error. `tests/tcl/offset_stats.test` holds its tests.

The netlist of every run below is the extracted OTA that `signoff run signoff/sc_integrator.toml`
writes to `build/signoff/sc_integrator/netlists/ota.spice`, from the layout of commit 8cbd1f0.
The commits of this section left that netlist unchanged (compared line by line after the
`signoff run` of 2026-12-25 on the ring cells' commit).

### Against signoff

`tclsh study/ota_sizing/offset_stats.tcl run NETLIST RUNDIR -corners ff_hot -first 1 -samples 200`
gives -11.56 mV and +9.05 mV at ff_hot. `signoff sim signoff/sc_integrator.toml ota_offset
--samples 200` on the same netlist gives -11.558578 mV and +9.050068 mV, and each of its 200
`offset_mv` values is the same, digit for digit, as the script's run with the same seed.

### 1000 samples at every CI corner

Seeds 30001 to 31000, which overlap neither the CI's seeds (1 to 200) nor the seed sets of the
review (1 to 1000, 10001 on, 95001 to 96000 and 97001 to 98000). Printed on 2026-12-25 by

    tclsh study/ota_sizing/offset_stats.tcl run NETLIST RUNDIR -corners "tt ss_hot ff_hot" \
        -groups "all pair mirror_a mirror_b nmirror tail other" -first 30001 -samples 1000 -jobs 6
    tclsh study/ota_sizing/offset_stats.tcl run NETLIST RUNDIR -corners "ss_cold ff_cold" \
        -first 30001 -samples 1000 -jobs 6
    tclsh study/ota_sizing/offset_stats.tcl table RUNDIR -first 30001 -samples 1000 -windows "40 200"

| group | corner | seeds | samples | mean_mV | sigma_mV | mean-3sigma_mV | mean+3sigma_mV |
| --- | --- | --- | --- | --- | --- | --- | --- |
| all | tt | 30001 to 31000 | 1000 | -0.78 | 3.78 | -12.12 | +10.55 |
| all | ss_cold | 30001 to 31000 | 1000 | -0.31 | 3.69 | -11.37 | +10.75 |
| all | ss_hot | 30001 to 31000 | 1000 | -0.59 | 4.09 | -12.86 | +11.68 |
| all | ff_hot | 30001 to 31000 | 1000 | -1.64 | 3.95 | -13.49 | +10.20 |
| all | ff_cold | 30001 to 31000 | 1000 | -1.03 | 3.59 | -11.81 | +9.75 |

The design target of 12.5 mV on both sides (design review R18) is met at tt, ss_cold and
ff_cold and missed at ss_hot (-12.86 mV) and ff_hot (-13.49 mV). The 15 mV row is met at every
corner. The CI's seeds 1 to 200 give -11.56 mV at ff_hot, 1.93 mV less than these 1000 samples,
so they are a low draw of the same netlist.

The windows of the same run show how far an estimate from fewer samples scatters. Each window is
judged like the CI row, and a window past 15 mV is one with mean - 3 sigma below -15 mV or
mean + 3 sigma above +15 mV.

| corner | window | windows | mean-3sigma_mV least..most | mean+3sigma_mV least..most | windows past 15 mV |
| --- | --- | --- | --- | --- | --- |
| tt | 40 | 25 | -15.38..-9.68 | +7.98..+13.36 | 1 |
| tt | 200 | 5 | -12.86..-11.07 | +9.53..+11.37 | 0 |
| ss_cold | 40 | 25 | -14.53..-9.00 | +8.26..+13.52 | 0 |
| ss_cold | 200 | 5 | -12.11..-10.34 | +9.75..+11.55 | 0 |
| ss_hot | 40 | 25 | -16.47..-10.20 | +8.89..+14.65 | 2 |
| ss_hot | 200 | 5 | -13.65..-11.76 | +10.60..+12.56 | 0 |
| ff_hot | 40 | 25 | -16.94..-10.93 | +7.49..+13.09 | 3 |
| ff_hot | 200 | 5 | -14.26..-12.41 | +9.15..+11.05 | 0 |
| ff_cold | 40 | 25 | -14.86..-9.50 | +7.30..+12.47 | 0 |
| ff_cold | 200 | 5 | -12.51..-10.80 | +8.77..+10.53 | 0 |

Six of the 125 windows of 40 samples would have missed the 15 mV row, three of them at ff_hot,
while the least figure over 1000 samples is -13.49 mV. No window of 200 missed it. The 200-sample
estimate of mean - 3 sigma at ff_hot spans 1.85 mV over five windows, against 6.01 mV for the
40-sample windows.

### Share of each device group

The kit draws each transistor's threshold mismatch as a Gaussian divided by sqrt(l w mult) and
uses `mult` nowhere else. A group run therefore sets `mult=1e12` on every transistor outside
the group, which takes those transistors out of the draw without moving the operating point,
while the group's own transistors get the same draws as in the full run of the same seed. The
groups follow the gate net of each transistor of the extracted netlist:

| group | gate net | devices |
| --- | --- | --- |
| pair | `inp`, `inn` | M1a, M1b |
| mirror_a | `pa` | M2a, M3a |
| mirror_b | `pb` | M2b, M3b |
| nmirror | `nm` | M4, M5 |
| tail | `nbias` | the tail and the bias diode |
| other | any other | dummies and the power-down devices |

From the same run (seeds 30001 to 31000), each group's variance as a share of the full run's:

| corner | pair | mirror_a | mirror_b | nmirror | tail | other | sum | residual rms |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 18.6% | 24.9% | 26.5% | 24.3% | 0.0% | 0.0% | 94.2% | 0.017 mV |
| ss_hot | 16.1% | 26.5% | 28.1% | 23.6% | 0.0% | 0.0% | 94.3% | 0.025 mV |
| ff_hot | 17.3% | 25.9% | 27.5% | 23.5% | 0.0% | 0.0% | 94.3% | 0.013 mV |

The group sigmas are 1.63 mV to 1.64 mV for the pair, 1.89 mV to 2.10 mV for `mirror_a`,
1.94 mV to 2.17 mV for `mirror_b`, 1.86 mV to 1.99 mV for the nfet mirror and 0.02 mV or less for
the tail.

The sum lies within 10% of the full run's variance at every corner. The residual is the rms over
the samples of the full run's deviation from its mean less the sum of the groups' deviations, so
the offset is linear in the draws to within 0.7% of its sigma, and the missing 6% is the
correlation between groups in this one set of 1000 draws. The corners share that set, which is
why the sum is the same at all three. The three mirrors carry 83% of the summed variance at
ss_hot and the pair 17%. The largest single share is that of `mirror_b` (M2b and M3b), 26.5% to
28.1%.

## Tables of the resize

### Chosen sizing

`tclsh study/ota_sizing/sweep.tcl study/ota_sizing/chosen.tcl RUNDIR -transfer all`, 15 fF per
mirror node. `chosen` is the block as drawn, `before_resize` the sizing drawn before this
resize, and `chosen_tail8` and `chosen_tail12` the block with other tail ratios.

| candidate    | corner   | gain_dB |  +0.75V_dB |  -0.75V_dB | phase_margin_deg | unity_gain_MHz | settling_ns |   I0_uA |  ota_uA |  pelgrom | systematic_mV | mean_mV | 3sigma_mV | samples |
| ---          | ---      |     --- |        --- |        --- |              --- |            --- |         --- |     --- |     --- |      --- |           --- |     --- |       --- |     --- |
| chosen       | tt       |   52.34 |      48.51 |      49.36 |            59.85 |          16.01 |       216.1 |    9.77 |   19.60 |    10.33 |         -0.85 |       - |         - |     0/0 |
| chosen       | ss_cold  |   53.73 |      49.76 |      50.06 |            59.05 |          17.27 |       220.1 |    8.07 |   16.15 |    10.09 |         -0.42 |       - |         - |     0/0 |
| chosen       | ss_hot   |   49.24 |      42.53 |      42.49 |            62.22 |          11.04 |       302.7 |    8.09 |   16.22 |    10.99 |         -0.76 |       - |         - |     0/0 |
| chosen       | ff_hot   |   50.13 |      45.62 |      47.65 |            60.95 |          14.17 |       226.4 |   11.56 |   23.28 |    10.69 |         -1.52 |       - |         - |     0/0 |
| chosen       | ff_cold  |   54.47 |      51.53 |      52.25 |            58.28 |          21.79 |       167.1 |   11.20 |   22.52 |     9.97 |         -0.97 |       - |         - |     0/0 |
| before_resize | tt       |   51.23 |      47.21 |      50.32 |            64.81 |          15.91 |       242.2 |    7.83 |   15.78 |    11.88 |         -1.17 |       - |         - |     0/0 |
| before_resize | ss_cold  |   52.56 |      48.27 |      51.01 |            64.21 |          17.00 |       253.1 |    6.47 |   12.97 |    11.61 |         -0.63 |       - |         - |     0/0 |
| before_resize | ss_hot   |   48.12 |      42.01 |      44.99 |            67.29 |          10.75 |       339.2 |    6.49 |   13.06 |    12.91 |         -1.23 |       - |         - |     0/0 |
| before_resize | ff_hot   |   49.24 |      44.86 |      48.77 |            65.73 |          14.22 |       247.0 |    9.28 |   18.80 |    12.33 |         -2.01 |       - |         - |     0/0 |
| before_resize | ff_cold  |   53.50 |      50.27 |      53.24 |            63.04 |          22.02 |       187.3 |    8.99 |   18.16 |    11.31 |         -1.19 |       - |         - |     0/0 |
| before_layout | tt       |   54.08 |      50.52 |      52.67 |            62.28 |          14.18 |       283.0 |    5.89 |   11.86 |    10.91 |         -0.96 |       - |         - |     0/0 |
| before_layout | ss_cold  |   55.28 |      51.54 |      53.36 |            61.75 |          15.01 |       301.9 |    4.85 |    9.74 |    10.74 |         -0.54 |       - |         - |     0/0 |
| before_layout | ss_hot   |   50.87 |      45.31 |      47.95 |            65.55 |           9.42 |       395.8 |    4.87 |    9.81 |    12.04 |         -1.09 |       - |         - |     0/0 |
| before_layout | ff_hot   |   52.17 |      48.16 |      51.12 |            63.29 |          12.77 |       282.5 |    6.99 |   14.14 |    11.27 |         -1.65 |       - |         - |     0/0 |
| before_layout | ff_cold  |   56.36 |      53.50 |      54.89 |            59.90 |          19.89 |       218.2 |    6.77 |   13.67 |    10.28 |         -0.96 |       - |         - |     0/0 |
| sketch       | tt       |   49.13 |      48.23 |      47.75 |            61.24 |          15.49 |       258.1 |    5.90 |   12.02 |    11.82 |         -2.51 |       - |         - |     0/0 |
| sketch       | ss_cold  |   49.77 |      48.81 |      48.11 |            61.07 |          16.27 |       279.7 |    4.86 |    9.84 |    11.61 |         -1.57 |       - |         - |     0/0 |
| sketch       | ss_hot   |   47.10 |      45.71 |      45.09 |            64.56 |          10.14 |       362.9 |    4.88 |    9.93 |    13.28 |         -2.88 |       - |         - |     0/0 |
| sketch       | ff_hot   |   40.46 |      44.67 |      38.08 |            61.15 |          14.79 |       239.5 |    6.99 |   14.91 |    12.28 |        -10.24 |       - |         - |     0/0 |
| sketch       | ff_cold  |   43.83 |      47.45 |      41.78 |            57.49 |          23.09 |       180.6 |    6.78 |   14.37 |    10.87 |         -5.75 |       - |         - |     0/0 |
| small_pfet   | tt       |   53.00 |      48.50 |      49.75 |            62.85 |          14.09 |       287.7 |    5.89 |   11.84 |    11.13 |         -1.01 |       - |         - |     0/0 |
| small_pfet   | ss_cold  |   54.36 |      49.79 |      52.14 |            62.19 |          14.91 |       306.4 |    4.85 |    9.72 |    10.89 |         -0.53 |       - |         - |     0/0 |
| small_pfet   | ss_hot   |   49.32 |      41.64 |      46.15 |            65.40 |           9.30 |       401.8 |    4.87 |    9.78 |    11.98 |         -1.12 |       - |         - |     0/0 |
| small_pfet   | ff_hot   |   50.28 |      45.56 |      43.83 |            64.03 |          12.63 |       288.7 |    6.99 |   14.14 |    11.48 |         -2.44 |       - |         - |     0/0 |
| small_pfet   | ff_cold  |   54.05 |      52.08 |      46.60 |            61.09 |          19.84 |       221.9 |    6.77 |   13.69 |    10.59 |         -1.64 |       - |         - |     0/0 |
| chosen_tail8 | tt       |   53.08 |      49.58 |      50.45 |            60.72 |          14.08 |       253.7 |    7.82 |   15.72 |    10.60 |         -0.90 |       - |         - |     0/0 |
| chosen_tail8 | ss_cold  |   54.38 |      50.74 |      51.14 |            59.99 |          15.13 |       260.9 |    6.46 |   12.93 |    10.36 |         -0.47 |       - |         - |     0/0 |
| chosen_tail8 | ss_hot   |   50.10 |      44.27 |      44.67 |            63.30 |           9.66 |       355.2 |    6.48 |   13.00 |    11.42 |         -0.88 |       - |         - |     0/0 |
| chosen_tail8 | ff_hot   |   51.02 |      46.94 |      48.84 |            61.82 |          12.52 |       263.1 |    9.27 |   18.69 |    11.00 |         -1.58 |       - |         - |     0/0 |
| chosen_tail8 | ff_cold  |   55.13 |      52.39 |      52.85 |            58.99 |          19.26 |       195.6 |    8.98 |   18.08 |    10.16 |         -0.99 |       - |         - |     0/0 |
| chosen_tail12 | tt       |   51.64 |      47.48 |      48.26 |            59.25 |          17.69 |       191.0 |   11.71 |   23.48 |    10.15 |         -0.79 |       - |         - |     0/0 |
| chosen_tail12 | ss_cold  |   53.12 |      48.81 |      48.98 |            58.39 |          19.14 |       193.1 |    9.68 |   19.35 |     9.92 |         -0.36 |       - |         - |     0/0 |
| chosen_tail12 | ss_hot   |   48.41 |      40.69 |      40.28 |            61.45 |          12.24 |       267.2 |    9.70 |   19.43 |    10.71 |         -0.62 |       - |         - |     0/0 |
| chosen_tail12 | ff_hot   |   49.30 |      44.34 |      46.38 |            60.37 |          15.61 |       201.8 |   13.85 |   27.87 |    10.50 |         -1.46 |       - |         - |     0/0 |
| chosen_tail12 | ff_cold  |   53.86 |      50.71 |      51.65 |            57.80 |          24.00 |       147.9 |   13.42 |   26.96 |     9.84 |         -0.95 |       - |         - |     0/0 |

### Level of nm

`tclsh study/ota_sizing/sweep.tcl study/ota_sizing/nm_level.tcl RUNDIR`, 15 fF per mirror node.
A lower W/L of the nfet mirror raises `nm`, and with it the drain voltage of M3b, towards vcm.
The systematic offset falls, but the overdrive of M5 rises (its saturation voltage at ss_hot
is 0.48 V as drawn, 0.58 V at 0.5/3.5 um, 0.66 V at 0.5/4.5 um and 0.76 V at 0.42/5 um), and
with `out` at vcm - 0.75 V (0.75 V at ss_hot) the gain falls below the 42 dB target at every
variant.

| candidate    | corner   | gain_dB |  +0.75V_dB |  -0.75V_dB | phase_margin_deg | unity_gain_MHz | settling_ns |   I0_uA |  ota_uA |  pelgrom | systematic_mV | mean_mV | 3sigma_mV | samples |
| ---          | ---      |     --- |        --- |        --- |              --- |            --- |         --- |     --- |     --- |      --- |           --- |     --- |       --- |     --- |
| chosen       | tt       |   52.34 |      48.51 |      49.36 |            59.85 |          16.01 |           - |    9.77 |   19.60 |    10.33 |         -0.85 |       - |         - |     0/0 |
| chosen       | ss_cold  |   53.73 |      49.76 |      50.06 |            59.05 |          17.27 |           - |    8.07 |   16.15 |    10.09 |         -0.42 |       - |         - |     0/0 |
| chosen       | ss_hot   |   49.24 |      42.53 |      42.49 |            62.22 |          11.04 |           - |    8.09 |   16.22 |    10.99 |         -0.76 |       - |         - |     0/0 |
| chosen       | ff_hot   |   50.13 |      45.62 |      47.65 |            60.95 |          14.17 |           - |   11.56 |   23.28 |    10.69 |         -1.52 |       - |         - |     0/0 |
| chosen       | ff_cold  |   54.47 |      51.53 |      52.25 |            58.28 |          21.79 |           - |   11.20 |   22.52 |     9.97 |         -0.97 |       - |         - |     0/0 |
| nfet0.5x3.5  | tt       |   51.36 |      48.14 |      46.79 |            59.76 |          15.97 |           - |    9.77 |   19.59 |    10.24 |         -0.64 |       - |         - |     0/0 |
| nfet0.5x3.5  | ss_cold  |   52.70 |      49.38 |      47.37 |            58.83 |          17.21 |           - |    8.07 |   16.14 |     9.95 |         -0.24 |       - |         - |     0/0 |
| nfet0.5x3.5  | ss_hot   |   47.98 |      42.21 |      37.65 |            62.08 |          10.98 |           - |    8.09 |   16.21 |    10.86 |         -0.28 |       - |         - |     0/0 |
| nfet0.5x3.5  | ff_hot   |   49.21 |      45.30 |      44.95 |            60.96 |          14.14 |           - |   11.56 |   23.27 |    10.65 |         -1.24 |       - |         - |     0/0 |
| nfet0.5x3.5  | ff_cold  |   53.74 |      51.19 |      50.77 |            58.24 |          21.76 |           - |   11.20 |   22.51 |     9.93 |         -0.87 |       - |         - |     0/0 |
| nfet0.5x4.5  | tt       |   51.67 |      48.30 |      46.08 |            58.28 |          15.80 |           - |    9.77 |   19.58 |     9.70 |         -0.37 |       - |         - |     0/0 |
| nfet0.5x4.5  | ss_cold  |   53.07 |      49.55 |      46.82 |            57.27 |          17.02 |           - |    8.07 |   16.13 |     9.44 |         -0.06 |       - |         - |     0/0 |
| nfet0.5x4.5  | ss_hot   |   48.20 |      42.31 |      34.36 |            60.60 |          10.85 |           - |    8.09 |   16.20 |    10.34 |          0.16 |       - |         - |     0/0 |
| nfet0.5x4.5  | ff_hot   |   49.43 |      45.42 |      43.70 |            59.52 |          13.99 |           - |   11.56 |   23.26 |    10.08 |         -0.79 |       - |         - |     0/0 |
| nfet0.5x4.5  | ff_cold  |   54.04 |      51.37 |      50.88 |            56.78 |          21.55 |           - |   11.20 |   22.50 |     9.36 |         -0.68 |       - |         - |     0/0 |
| nfet0.42x5   | tt       |   51.29 |      48.18 |      43.79 |            57.53 |          15.66 |           - |    9.77 |   19.57 |     9.51 |         -0.06 |       - |         - |     0/0 |
| nfet0.42x5   | ss_cold  |   52.69 |      49.42 |      44.63 |            56.37 |          16.85 |           - |    8.07 |   16.12 |     9.24 |          0.19 |       - |         - |     0/0 |
| nfet0.42x5   | ss_hot   |   47.48 |      42.17 |      29.75 |            59.84 |          10.72 |           - |    8.09 |   16.18 |    10.15 |          0.82 |       - |         - |     0/0 |
| nfet0.42x5   | ff_hot   |   48.99 |      45.31 |      40.76 |            58.87 |          13.88 |           - |   11.56 |   23.24 |     9.90 |         -0.33 |       - |         - |     0/0 |
| nfet0.42x5   | ff_cold  |   53.81 |      51.28 |      50.05 |            56.07 |          21.40 |           - |   11.20 |   22.49 |     9.18 |         -0.50 |       - |         - |     0/0 |

### Resize

The four candidate files were run on 2026-12-25. Each table holds the rows whose least gain with
`out` at vcm ± 0.75 V is 42 dB or more, ordered by least phase margin, the first 12 (or fewer).
The count of such rows is given with each table. `resize.tcl` and `resize2.tcl` ran with 15 fF
per mirror node, the plan's figure, and `resize3.tcl` and `resize4.tcl` with 20 fF, which
matched the extracted OTA of the new floorplan before the in-cell change (see the top of this
file). The bar of the column heading `most pelgrom + |systematic|` is escaped in these tables.

`tclsh study/ota_sizing/sweep.tcl study/ota_sizing/resize.tcl RUNDIR -table summary` (96 rows, 96 with 42 dB)

| candidate                        | least gain_dB |   least ±0.75V gain_dB | least phase_margin_deg | unity_gain_MHz |   most settling_ns | most pelgrom_mV | most pelgrom + \|systematic\| |  most 3sigma_mV |
| ---                              |           --- |                    --- |                    --- |            --- |                --- |             --- |                        --- |             --- |
| pair4x2.5_pfet1.25x2.4_nfet0.75x3_tail6 |  49.63 ss_hot |      44.17 ss_hot high |          62.11 ff_cold |       9.5-20.2 |                  - |    13.01 ss_hot |               14.24 ss_hot |               - |
| pair4x2.5_pfet1.5x2.4_nfet0.75x3_tail6 |  50.12 ss_hot |      45.49 ss_hot high |          61.97 ff_cold |       9.5-20.1 |                  - |    13.08 ss_hot |               14.26 ss_hot |               - |
| pair4x2.5_pfet1.25x2.4_nfet0.75x3_tail8 |  48.92 ss_hot |      42.80 ss_hot high |          60.59 ff_cold |      11.7-24.4 |                  - |    12.03 ss_hot |               13.19 ff_hot |               - |
| pair4x2.5_pfet1.5x2.4_nfet0.75x3_tail8 |  49.54 ss_hot |      44.36 ss_hot high |          60.41 ff_cold |      11.7-24.3 |                  - |    12.12 ss_hot |               13.18 ff_hot |               - |
| pair5x2.5_pfet1.25x2.4_nfet0.75x3_tail6 |  50.02 ss_hot |      44.56 ss_hot high |          59.56 ff_cold |       9.9-21.2 |                  - |    12.30 ss_hot |               13.49 ss_hot |               - |
| pair5x2.5_pfet1.5x2.4_nfet0.75x3_tail6 |  50.51 ss_hot |      45.87 ss_hot high |          59.46 ff_cold |       9.9-21.2 |                  - |    12.37 ss_hot |               13.50 ss_hot |               - |
| pair4x2.5_pfet1.25x2.4_nfet1x4_tail6 |  48.28 ss_hot |      43.65 ss_hot high |          59.34 ff_cold |       9.4-19.8 |                  - |    12.31 ss_hot |               13.73 ss_hot |               - |
| pair4x2.5_pfet1.5x2.4_nfet1x4_tail6 |  48.70 ss_hot |      44.89 ss_hot high |          59.22 ff_cold |       9.4-19.8 |                  - |    12.39 ss_hot |               13.76 ss_hot |               - |
| pair5x2_pfet1.25x2.4_nfet0.75x3_tail6 |  50.34 ss_hot |      44.88 ss_hot high |          59.20 ff_cold |      10.3-22.2 |                  - |    12.17 ss_hot |               13.30 ss_hot |               - |
| pair5x2_pfet1.5x2.4_nfet0.75x3_tail6 |  50.84 ss_hot |      46.19 ss_hot high |          59.09 ff_cold |      10.3-22.2 |                  - |    12.23 ss_hot |               13.32 ss_hot |               - |
| pair5x2.5_pfet1.25x2.4_nfet0.75x3_tail8 |  49.39 ss_hot |      43.26 ss_hot high |          57.77 ff_cold |      12.3-25.8 |                  - |    11.27 ss_hot |               12.33 ss_hot |               - |
| pair4x2.5_pfet1.25x2.4_nfet1x4_tail8 |  47.56 ss_hot |      42.31 ss_hot high |          57.75 ff_cold |      11.5-23.9 |                  - |    11.40 ss_hot |               12.93 ff_hot |               - |

`tclsh study/ota_sizing/sweep.tcl study/ota_sizing/resize2.tcl RUNDIR -table summary` (64 rows, 56 with 42 dB)

| candidate                        | least gain_dB |   least ±0.75V gain_dB | least phase_margin_deg | unity_gain_MHz |   most settling_ns | most pelgrom_mV | most pelgrom + \|systematic\| |  most 3sigma_mV |
| ---                              |           --- |                    --- |                    --- |            --- |                --- |             --- |                        --- |             --- |
| pair5x3_pfet1.25x2.7_nfet0.75x3_tail8 |  50.24 ss_hot |      43.85 ss_hot high |          55.87 ff_cold |      11.7-24.2 |                  - |    10.62 ss_hot |               11.62 ff_hot |               - |
| pair5x3_pfet1.5x2.7_nfet0.75x3_tail8 |  50.74 ss_hot |      45.30 ss_hot high |          55.66 ff_cold |      11.8-24.2 |                  - |    10.71 ss_hot |               11.64 ss_hot |               - |
| pair5x2.5_pfet1.25x2.7_nfet0.75x3_tail8 |  50.61 ss_hot |      44.21 ss_hot high |          55.36 ff_cold |      12.2-25.4 |                  - |    10.44 ss_hot |               11.37 ss_hot |               - |
| pair5x2.5_pfet1.5x2.7_nfet0.75x3_tail8 |  51.11 ss_hot |      45.66 ss_hot high |          55.14 ff_cold |      12.2-25.4 |                  - |    10.53 ss_hot |               11.42 ss_hot |               - |
| pair5x3_pfet1.25x2.7_nfet0.75x3.5_tail8 |  50.37 ss_hot |      43.90 ss_hot high |          54.97 ff_cold |      11.7-24.0 |                  - |    10.24 ss_hot |               11.10 ff_hot |               - |
| pair5x3_pfet1.5x2.7_nfet0.75x3.5_tail8 |  50.88 ss_hot |      45.35 ss_hot high |          54.76 ff_cold |      11.7-24.0 |                  - |    10.33 ss_hot |               11.13 ss_hot |               - |
| pair5x3_pfet1.25x2.7_nfet0.75x3_tail10 |  49.52 ss_hot |      42.20 ss_hot high |          54.74 ff_cold |      13.7-27.8 |                  - |    10.05 ss_hot |               11.16 ff_hot |               - |
| pair5x3_pfet1.5x2.7_nfet0.75x3_tail10 |  50.12 ss_hot |      43.97 ss_hot high |          54.47 ff_cold |      13.7-27.8 |                  - |    10.14 ss_hot |               11.14 ff_hot |               - |
| pair5x2.5_pfet1.25x2.7_nfet0.75x3.5_tail8 |  50.74 ss_hot |      44.26 ss_hot high |          54.43 ff_cold |      12.1-25.2 |                  - |    10.09 ss_hot |               10.89 ss_hot |               - |
| pair5x2.5_pfet1.5x2.7_nfet0.75x3.5_tail8 |  51.25 ss_hot |      45.71 ss_hot high |          54.21 ff_cold |      12.1-25.2 |                  - |    10.18 ss_hot |               10.94 ss_hot |               - |
| pair5x2.5_pfet1.25x2.7_nfet0.75x3_tail10 |  49.94 ss_hot |      42.61 ss_hot high |          54.05 ff_cold |      14.3-29.3 |                  - |     9.87 ss_hot |               10.86 ff_hot |               - |
| pair5x3_pfet1x3_nfet0.75x3_tail8 |  50.74 ss_hot |      42.31 ss_hot high |          53.82 ff_cold |      11.6-23.8 |                  - |     9.84 ss_hot |               10.96 ff_hot |               - |

`tclsh study/ota_sizing/sweep.tcl study/ota_sizing/resize3.tcl RUNDIR -wiring 20f -transfer ss_hot -table summary` (80 rows, 13 with 42 dB)

| candidate                        | least gain_dB |   least ±0.75V gain_dB | least phase_margin_deg | unity_gain_MHz |   most settling_ns | most pelgrom_mV | most pelgrom + \|systematic\| |  most 3sigma_mV |
| ---                              |           --- |                    --- |                    --- |            --- |                --- |             --- |                        --- |             --- |
| pair3x3.5_pfet1.5x2.7_nfet0.75x3.5_tail10 |  48.20 ss_hot |      42.01 ss_hot high |          60.05 ff_cold |      10.9-21.6 |       303.7 ss_hot |    12.24 ss_hot |               13.58 ff_hot |               - |
| pair3.5x3_pfet1.5x2.4_nfet0.75x3_tail10 |  48.03 ss_hot |      42.32 ss_hot high |          59.98 ff_cold |      12.3-24.8 |       280.7 ss_hot |    12.44 ss_hot |               13.84 ff_hot |               - |
| pair3.5x4_pfet1.5x2.7_nfet0.75x3_tail10 |  48.20 ss_hot |      42.09 ss_hot high |          59.29 ff_cold |      11.1-21.9 |       304.0 ss_hot |    12.27 ss_hot |               13.83 ff_hot |               - |
| pair3.5x3_pfet1.5x2.4_nfet0.75x3.5_tail10 |  48.15 ss_hot |      42.37 ss_hot high |          59.09 ff_cold |      12.2-24.6 |       278.6 ss_hot |    12.08 ss_hot |               13.27 ff_hot |               - |
| pair3.5x3.5_pfet1.5x2.7_nfet0.75x3_tail10 |  48.63 ss_hot |      42.51 ss_hot high |          58.58 ff_cold |      11.6-23.1 |       290.4 ss_hot |    11.89 ss_hot |               13.30 ff_hot |               - |
| pair3.5x4_pfet1.5x2.7_nfet0.75x3.5_tail10 |  48.33 ss_hot |      42.14 ss_hot high |          58.46 ff_cold |      11.0-21.8 |       301.9 ss_hot |    11.81 ss_hot |               13.14 ff_hot |               - |
| pair4x3_pfet1.5x2.4_nfet0.75x3_tail10 |  48.44 ss_hot |      42.73 ss_hot high |          58.10 ff_cold |      12.9-25.9 |       270.7 ss_hot |    11.83 ss_hot |               13.12 ff_hot |               - |
| pair3.5x3.5_pfet1.5x2.7_nfet0.75x3.5_tail10 |  48.75 ss_hot |      42.56 ss_hot high |          57.73 ff_cold |      11.5-23.0 |       288.2 ss_hot |    11.46 ss_hot |               12.66 ff_hot |               - |
| pair3.5x3_pfet1.5x2.7_nfet0.75x3_tail10 |  49.10 ss_hot |      42.97 ss_hot high |          57.66 ff_cold |      12.2-24.4 |       276.5 ss_hot |    11.54 ss_hot |               12.81 ff_hot |               - |
| pair4x3_pfet1.5x2.4_nfet0.75x3.5_tail10 |  48.55 ss_hot |      42.77 ss_hot high |          57.19 ff_cold |      12.8-25.8 |       268.5 ss_hot |    11.48 ss_hot |               12.56 ff_hot |               - |
| pair3.5x3_pfet1.5x2.7_nfet0.75x3.5_tail10 |  49.22 ss_hot |      43.02 ss_hot high |          56.77 ff_cold |      12.1-24.3 |       274.1 ss_hot |    11.14 ss_hot |               12.22 ff_hot |               - |
| pair4x3_pfet1.5x2.7_nfet0.75x3_tail10 |  49.51 ss_hot |      43.37 ss_hot high |          55.71 ff_cold |      12.7-25.6 |       266.3 ss_hot |    10.96 ss_hot |               12.13 ff_hot |               - |

`tclsh study/ota_sizing/sweep.tcl study/ota_sizing/resize4.tcl RUNDIR -wiring 20f -transfer ss_hot -table summary` (30 rows, 6 with 42 dB)

| candidate                        | least gain_dB |   least ±0.75V gain_dB | least phase_margin_deg | unity_gain_MHz |   most settling_ns | most pelgrom_mV | most pelgrom + \|systematic\| |  most 3sigma_mV |
| ---                              |           --- |                    --- |                    --- |            --- |                --- |             --- |                        --- |             --- |
| pair3.5x3.5_pfet1.5x2.7_nfet0.75x3.5_tail10 |  48.75 ss_hot |      42.56 ss_hot high |          57.73 ff_cold |      11.5-23.0 |       288.2 ss_hot |    11.46 ss_hot |               12.66 ff_hot |               - |
| pair3.5x3.5_pfet1.75x2.7_nfet0.75x3.5_tail10 |  49.11 ss_hot |       42.59 ss_hot low |          57.53 ff_cold |      11.6-22.9 |       287.0 ss_hot |    11.54 ss_hot |               12.67 ff_hot |               - |
| pair3.5x3_pfet1.5x2.7_nfet0.75x3.5_tail10 |  49.22 ss_hot |      43.02 ss_hot high |          56.77 ff_cold |      12.1-24.3 |       274.1 ss_hot |    11.14 ss_hot |               12.22 ff_hot |               - |
| pair3.5x3_pfet1.75x2.7_nfet0.75x3.5_tail10 |  49.58 ss_hot |       43.05 ss_hot low |          56.56 ff_cold |      12.1-24.3 |       273.0 ss_hot |    11.22 ss_hot |               12.23 ff_hot |               - |
| pair3.5x3.5_pfet1.5x3_nfet0.75x3.5_tail10 |  49.67 ss_hot |       42.91 ss_hot low |          55.52 ff_cold |      11.4-22.7 |       283.3 ss_hot |    10.69 ss_hot |               11.80 ff_hot |               - |
| pair3.5x3_pfet1.5x3_nfet0.75x3.5_tail10 |  50.14 ss_hot |       43.37 ss_hot low |          54.50 ff_cold |      12.0-24.0 |       269.1 ss_hot |    10.44 ss_hot |               11.43 ff_hot |               - |

## Tables before the resize

These tables were printed before the resize for the transfer phase. In them `chosen` is the
sizing that `chosen.tcl` now calls `before_resize` (pair 14/3 um per side, pfets 1.25/2.4 um
per finger, nfet mirror 0.75/3 um, 8 tail fingers), and the ±1 V columns give the loop gain
with the output held 1 V above or below vcm, which the script printed then. The table of the
section "Tail ratio" was printed on 2026-12-25 by the script and candidate file as committed in
6a41eb4, two runs at a time, where `chosen_tail4`, `chosen_tail6` and `chosen_tail10` were that
sizing at other tail ratios. Every other table is as committed in 19a21be, printed four runs at
a time, before `benches/ota_ac.sp` held `out` through its own `out_shift` source, and has not
been printed again. Those tables keep the column and candidate names of that time: `pm_deg`,
`ugf_MHz` and `3sig_mV` are now printed as `phase_margin_deg`, `unity_gain_MHz` and
`3sigma_mV`, and `chosen_i4` was `chosen_tail4`. On 2026-12-25 the loop-gain columns of `sketch`
and `small_pfet` at ss_hot, ff_hot and ff_cold in the first table were printed again by the
script of 6a41eb4 without mismatch samples and came out identical.

### Sizing before the resize, the sizing chosen before layout, the review's sketch and an earlier pick

`tclsh study/ota_sizing/sweep.tcl study/ota_sizing/chosen.tcl RUNDIR -samples 40 -only "chosen before_layout sketch small_pfet"`

| candidate    | corner   | gain_dB |  +1V_dB |  -1V_dB |  pm_deg | ugf_MHz |   I0_uA |  ota_uA |  pelgrom | mean_mV | 3sig_mV | samples |
| ---          | ---      |     --- |     --- |     --- |     --- |     --- |     --- |     --- |      --- |     --- |     --- |     --- |
| chosen       | tt       |   51.23 |   43.88 |   45.72 |   64.93 |   15.99 |    7.83 |   15.78 |    11.88 |   -1.35 |    9.98 |   40/40 |
| chosen       | ss_cold  |   52.56 |   43.94 |   44.49 |   64.33 |   17.08 |    6.47 |   12.97 |    11.61 |   -0.81 |    9.65 |   40/40 |
| chosen       | ss_hot   |   48.12 |   32.91 |   33.35 |   67.41 |   10.81 |    6.49 |   13.06 |    12.91 |   -1.42 |   10.96 |   40/40 |
| chosen       | ff_hot   |   49.24 |   41.58 |   44.93 |   65.85 |   14.29 |    9.28 |   18.80 |    12.33 |   -2.20 |   10.52 |   40/40 |
| chosen       | ff_cold  |   53.50 |   48.09 |   50.84 |   63.16 |   22.13 |    8.99 |   18.16 |    11.31 |   -1.38 |    9.42 |   40/40 |
| before_layout | tt       |   54.08 |   47.48 |   48.16 |   62.40 |   14.25 |    5.89 |   11.86 |    10.91 |   -1.14 |    9.10 |   40/40 |
| before_layout | ss_cold  |   55.28 |   47.57 |   47.25 |   61.87 |   15.08 |    4.86 |    9.74 |    10.74 |   -0.72 |    8.87 |   40/40 |
| before_layout | ss_hot   |   50.87 |   37.13 |   37.83 |   65.67 |    9.46 |    4.87 |    9.81 |    12.04 |   -1.27 |   10.13 |   40/40 |
| before_layout | ff_hot   |   52.17 |   45.11 |   47.21 |   63.40 |   12.83 |    6.99 |   14.14 |    11.27 |   -1.83 |    9.52 |   40/40 |
| before_layout | ff_cold  |   56.36 |   51.51 |   51.57 |   60.01 |   19.98 |    6.77 |   13.67 |    10.28 |   -1.15 |    8.50 |   40/40 |
| sketch       | tt       |   49.13 |   47.10 |   46.05 |   61.20 |   15.75 |    5.90 |   12.02 |    11.82 |   -2.75 |    9.73 |   40/40 |
| sketch       | ss_cold  |   49.77 |   47.42 |   45.68 |   61.02 |   16.54 |    4.86 |    9.84 |    11.61 |   -1.80 |    9.50 |   40/40 |
| sketch       | ss_hot   |   47.10 |   43.66 |   41.84 |   64.54 |   10.31 |    4.88 |    9.93 |    13.28 |   -3.12 |   11.02 |   40/40 |
| sketch       | ff_hot   |   40.46 |   45.40 |   37.26 |   61.12 |   15.04 |    6.99 |   14.91 |    12.28 |  -10.48 |   10.19 |   40/40 |
| sketch       | ff_cold  |   43.83 |   48.35 |   41.09 |   57.43 |   23.46 |    6.78 |   14.37 |    10.87 |   -5.97 |    8.91 |   40/40 |
| small_pfet   | tt       |   53.00 |   43.15 |   44.90 |   62.93 |   14.12 |    5.89 |   11.84 |    11.13 |   -1.21 |    9.41 |   40/40 |
| small_pfet   | ss_cold  |   54.36 |   42.27 |   45.66 |   62.27 |   14.94 |    4.85 |    9.72 |    10.89 |   -0.72 |    9.12 |   40/40 |
| small_pfet   | ss_hot   |   49.32 |   26.06 |   35.25 |   65.47 |    9.32 |    4.87 |    9.78 |    11.98 |   -1.31 |   10.26 |   40/40 |
| small_pfet   | ff_hot   |   50.28 |   40.52 |   39.98 |   64.10 |   12.66 |    6.99 |   14.14 |    11.48 |   -2.64 |    9.86 |   40/40 |
| small_pfet   | ff_cold  |   54.05 |   49.37 |   43.70 |   61.17 |   19.88 |    6.77 |   13.69 |    10.59 |   -1.84 |    8.87 |   40/40 |

### Tail ratio

Printed on 2026-12-25 by `tclsh study/ota_sizing/sweep.tcl study/ota_sizing/chosen.tcl RUNDIR -samples 40 -table summary`.
Every row of the table of commit 19a21be came out again except `sketch` and `small_pfet`, whose
old rows did not match the first table, which was printed with the same options. The new rows
match it.

| candidate                        | least gain_dB |   least ±1V gain_dB | least phase_margin_deg | unity_gain_MHz | most pelgrom_mV |  most 3sigma_mV |
| ---                              |           --- |                 --- |                    --- |            --- |             --- |             --- |
| chosen                           |  48.12 ss_hot |   32.91 ss_hot high |          63.16 ff_cold |      10.8-22.1 |    12.91 ss_hot |    10.96 ss_hot |
| before_layout                    |  50.87 ss_hot |   37.13 ss_hot high |          60.01 ff_cold |       9.5-20.0 |    12.04 ss_hot |    10.13 ss_hot |
| sketch                           |  40.46 ff_hot |    37.26 ff_hot low |          57.43 ff_cold |      10.3-23.5 |    13.28 ss_hot |    11.02 ss_hot |
| small_pfet                       |  49.32 ss_hot |   26.06 ss_hot high |          61.17 ff_cold |       9.3-19.9 |    11.98 ss_hot |    10.26 ss_hot |
| chosen_tail4                     |  49.79 ss_hot |   40.32 ss_hot high |          66.17 ff_cold |       6.6-14.1 |    15.47 ss_hot |    13.01 ss_hot |
| chosen_tail6                     |  48.96 ss_hot |   36.94 ss_hot high |          64.30 ff_cold |       8.9-18.5 |    13.83 ss_hot |    11.68 ss_hot |
| chosen_tail10                    |  47.31 ss_hot |   28.71 ss_hot high |          62.41 ff_cold |      12.5-25.2 |    12.34 ss_hot |    10.52 ss_hot |

### 200 mismatch samples

`tclsh study/ota_sizing/sweep.tcl study/ota_sizing/chosen.tcl RUNDIR -samples 200 -only chosen`

| candidate    | corner   | gain_dB |  +1V_dB |  -1V_dB |  pm_deg | ugf_MHz |   I0_uA |  ota_uA |  pelgrom | mean_mV | 3sig_mV | samples |
| ---          | ---      |     --- |     --- |     --- |     --- |     --- |     --- |     --- |      --- |     --- |     --- |     --- |
| chosen       | tt       |   51.23 |   43.88 |   45.72 |   64.93 |   15.99 |    7.83 |   15.78 |    11.88 |   -0.94 |   12.46 | 200/200 |
| chosen       | ss_cold  |   52.56 |   43.94 |   44.49 |   64.33 |   17.08 |    6.47 |   12.97 |    11.61 |   -0.41 |   12.06 | 200/200 |
| chosen       | ss_hot   |   48.12 |   32.91 |   33.35 |   67.41 |   10.81 |    6.49 |   13.06 |    12.91 |   -0.97 |   13.70 | 200/200 |
| chosen       | ff_hot   |   49.24 |   41.58 |   44.93 |   65.85 |   14.29 |    9.28 |   18.80 |    12.33 |   -1.77 |   13.14 | 200/200 |
| chosen       | ff_cold  |   53.50 |   48.09 |   50.84 |   63.16 |   22.13 |    8.99 |   18.16 |    11.31 |   -0.99 |   11.74 | 200/200 |

### 25 fF of wiring per mirror node

`tclsh study/ota_sizing/sweep.tcl study/ota_sizing/chosen.tcl RUNDIR -wiring 25f -only "chosen before_layout sketch small_pfet" -table summary`

| candidate                        | least gain_dB |   least ±1V gain_dB |  least pm_deg |     ugf_MHz | most pelgrom_mV |    most 3sig_mV |
| ---                              |           --- |                 --- |           --- |         --- |             --- |             --- |
| chosen                           |  48.12 ss_hot |   32.91 ss_hot high | 58.87 ff_cold |   10.6-21.6 |    12.91 ss_hot |               - |
| before_layout                    |  50.87 ss_hot |   37.13 ss_hot high | 55.63 ff_cold |    9.3-19.4 |    12.04 ss_hot |               - |
| sketch                           |  40.46 ff_hot |    37.26 ff_hot low | 55.00 ff_cold |   10.2-23.1 |    13.28 ss_hot |               - |
| small_pfet                       |  49.32 ss_hot |   26.06 ss_hot high | 55.48 ff_cold |    9.1-19.2 |    11.98 ss_hot |               - |

### Sizing after layout

`tclsh study/ota_sizing/sweep.tcl study/ota_sizing/after_layout.tcl RUNDIR -wiring 25f -table summary` (72 candidates).
The table holds the rows with at least 46 dB of gain at vcm, a unity-gain frequency of 9 MHz or more at
every corner and a Pelgrom offset of 13 mV or less, ordered by least phase margin, the first 12.

| candidate                        | least gain_dB |   least ±1V gain_dB |  least pm_deg |     ugf_MHz | most pelgrom_mV |    most 3sig_mV |
| ---                              |           --- |                 --- |           --- |         --- |             --- |             --- |
| pair3.5x3_pfet1.25x2.4_tail8     |  48.12 ss_hot |   32.91 ss_hot high | 58.87 ff_cold |   10.6-21.6 |    12.91 ss_hot |               - |
| pair4x2.75_pfet1.25x2.2_tail8    |  47.76 ss_hot |    33.74 ss_hot low | 58.22 ff_cold |   11.4-23.4 |    12.95 ss_hot |               - |
| pair4x2.5_pfet1.5x2.2_tail8      |  48.69 ss_hot |    33.93 ss_hot low | 57.96 ff_cold |   11.7-24.1 |    12.86 ss_hot |               - |
| pair4x2.5_pfet1.25x2.2_tail8     |  47.98 ss_hot |    33.94 ss_hot low | 57.80 ff_cold |   11.6-24.1 |    12.78 ss_hot |               - |
| pair4x3_pfet2x2.4_tail8          |  49.62 ss_hot |    33.05 ss_hot low | 57.21 ff_cold |   11.1-22.5 |    12.54 ss_hot |               - |
| pair4x3_pfet1.5x2.4_tail8        |  49.11 ss_hot |    33.65 ss_hot low | 57.18 ff_cold |   11.1-22.5 |    12.43 ss_hot |               - |
| pair4x3_pfet1.25x2.4_tail8       |  48.49 ss_hot |   33.24 ss_hot high | 57.06 ff_cold |   11.0-22.5 |    12.33 ss_hot |               - |
| pair4x2.75_pfet2x2.4_tail8       |  49.83 ss_hot |    33.25 ss_hot low | 56.81 ff_cold |   11.3-23.2 |    12.37 ss_hot |               - |
| pair4x2.75_pfet1.5x2.4_tail8     |  49.32 ss_hot |    33.85 ss_hot low | 56.79 ff_cold |   11.3-23.2 |    12.27 ss_hot |               - |
| pair3.5x3_pfet1.5x2.7_tail8      |  49.84 ss_hot |    33.45 ss_hot low | 56.70 ff_cold |   10.5-21.3 |    12.05 ss_hot |               - |
| pair4x2.75_pfet1.25x2.4_tail8    |  48.70 ss_hot |   33.43 ss_hot high | 56.67 ff_cold |   11.3-23.1 |    12.17 ss_hot |               - |
| pair4x3_pfet1.5x2.7_tail6        |  50.89 ss_hot |    37.41 ss_hot low | 56.41 ff_cold |    9.0-18.5 |    12.35 ss_hot |               - |

### Grids

`tclsh study/ota_sizing/sweep.tcl study/ota_sizing/grid.tcl RUNDIR -table summary` (480 candidates)
and `tclsh study/ota_sizing/sweep.tcl study/ota_sizing/local.tcl RUNDIR -table summary` (144 candidates).
These grids were run before layout, with the tail at 6 fingers. The first two tables show the rows of grid.tcl and of local.tcl that have at least 45 dB of gain at
vcm and 36 dB at vcm ± 1 V at every corner, that no other such row beats in both least phase margin
and most Pelgrom offset, and whose least phase margin is 59 degrees or more. The third shows the
rows of grid.tcl picked the same way with 40 dB at vcm ± 1 V and 57 degrees.

| candidate                        | least gain_dB |   least ±1V gain_dB |  least pm_deg |     ugf_MHz | most pelgrom_mV |    most 3sig_mV |
| ---                              |           --- |                 --- |           --- |         --- |             --- |             --- |
| pair3.6x2.8_pfet1.25x2.5_nfet0.75x3 |  49.62 ss_hot |   37.08 ss_hot high | 63.04 ff_cold |    9.1-19.0 |    13.20 ss_hot |               - |
| pair3.6x2.8_pfet1.25x2.5_nfet1x3 |  47.57 ss_hot |   36.73 ss_hot high | 62.38 ff_cold |    9.1-19.0 |    13.06 ss_hot |               - |
| pair3.6x2.8_pfet1.25x2.5_nfet2x3 |  47.53 ss_hot |   36.71 ss_hot high | 61.75 ff_cold |    9.1-18.9 |    13.04 ss_hot |               - |
| pair4x2.5_pfet1.25x2.5_nfet0.75x3 |  50.07 ss_hot |   37.50 ss_hot high | 61.49 ff_cold |    9.5-20.2 |    12.65 ss_hot |               - |
| pair3.6x2.8_pfet1.25x2.75_nfet0.75x3 |  50.60 ss_hot |   36.58 ss_hot high | 61.27 ff_cold |    9.0-18.8 |    12.40 ss_hot |               - |
| pair3.6x2.8_pfet1.25x2.75_nfet1x3 |  48.34 ss_hot |   36.25 ss_hot high | 60.60 ff_cold |    9.0-18.8 |    12.25 ss_hot |               - |
| pair3.6x2.8_pfet1.25x2.75_nfet2x3 |  48.29 ss_hot |   36.23 ss_hot high | 59.99 ff_cold |    9.0-18.7 |    12.23 ss_hot |               - |
| pair4.4x2.5_pfet1.25x2.5_nfet1x3 |  48.20 ss_hot |   37.31 ss_hot high | 59.71 ff_cold |    9.7-20.6 |    12.21 ss_hot |               - |
| pair4x2.5_pfet1.25x2.75_nfet0.75x3 |  51.05 ss_hot |   37.00 ss_hot high | 59.65 ff_cold |    9.4-19.9 |    11.90 ss_hot |               - |
| pair3.6x2.8_pfet1.5x3_nfet0.75x3 |  51.77 ss_hot |    37.45 ss_hot low | 59.23 ff_cold |    9.0-18.6 |    11.87 ss_hot |               - |

| candidate                        | least gain_dB |   least ±1V gain_dB |  least pm_deg |     ugf_MHz | most pelgrom_mV |    most 3sig_mV |
| ---                              |           --- |                 --- |           --- |         --- |             --- |             --- |
| pair3.8x2.6_pfet1.25x2.5_nfet0.75x3 |  49.89 ss_hot |   37.33 ss_hot high | 62.19 ff_cold |    9.3-19.7 |    12.88 ss_hot |               - |
| pair4x2.5_pfet1.25x2.5_nfet0.75x3 |  50.07 ss_hot |   37.50 ss_hot high | 61.49 ff_cold |    9.5-20.2 |    12.65 ss_hot |               - |
| pair3.8x2.6_pfet1.25x2.6_nfet0.75x3 |  50.30 ss_hot |   37.18 ss_hot high | 61.46 ff_cold |    9.3-19.6 |    12.55 ss_hot |               - |
| pair3.8x2.6_pfet1.25x2.5_nfet0.75x3.5 |  50.02 ss_hot |    36.13 ss_hot low | 61.32 ff_cold |    9.3-19.6 |    12.49 ss_hot |               - |
| pair4.2x2.4_pfet1.25x2.5_nfet0.75x3 |  50.23 ss_hot |   37.65 ss_hot high | 60.84 ff_cold |    9.7-20.6 |    12.45 ss_hot |               - |
| pair4x2.5_pfet1.25x2.6_nfet0.75x3 |  50.48 ss_hot |   37.35 ss_hot high | 60.75 ff_cold |    9.5-20.1 |    12.33 ss_hot |               - |
| pair3.8x2.6_pfet1.25x2.7_nfet0.75x3 |  50.69 ss_hot |   36.97 ss_hot high | 60.73 ff_cold |    9.3-19.5 |    12.25 ss_hot |               - |
| pair3.8x2.6_pfet1.25x2.6_nfet0.75x3.5 |  50.44 ss_hot |    36.17 ss_hot low | 60.59 ff_cold |    9.3-19.5 |    12.15 ss_hot |               - |
| pair4.2x2.4_pfet1.25x2.6_nfet0.75x3 |  50.64 ss_hot |   37.50 ss_hot high | 60.08 ff_cold |    9.7-20.5 |    12.13 ss_hot |               - |
| pair4x2.5_pfet1.25x2.7_nfet0.75x3 |  50.87 ss_hot |   37.13 ss_hot high | 60.01 ff_cold |    9.5-20.0 |    12.04 ss_hot |               - |
| pair4x2.5_pfet1.25x2.6_nfet0.75x3.5 |  50.62 ss_hot |    36.34 ss_hot low | 59.88 ff_cold |    9.4-20.0 |    11.94 ss_hot |               - |
| pair3.8x2.6_pfet1.25x2.7_nfet0.75x3.5 |  50.83 ss_hot |    36.19 ss_hot low | 59.87 ff_cold |    9.2-19.4 |    11.84 ss_hot |               - |
| pair4.2x2.4_pfet1.25x2.6_nfet0.75x3.5 |  50.78 ss_hot |    36.50 ss_hot low | 59.20 ff_cold |    9.6-20.4 |    11.75 ss_hot |               - |
| pair4x2.5_pfet1.25x2.7_nfet0.75x3.5 |  51.01 ss_hot |    36.36 ss_hot low | 59.15 ff_cold |    9.4-19.9 |    11.64 ss_hot |               - |

| candidate                        | least gain_dB |   least ±1V gain_dB |  least pm_deg |     ugf_MHz | most pelgrom_mV |    most 3sig_mV |
| ---                              |           --- |                 --- |           --- |         --- |             --- |             --- |
| pair3.6x2.8_pfet2x2.5_nfet2x3    |  48.13 ss_hot |    40.18 ss_hot low | 61.22 ff_cold |    9.1-18.9 |    13.20 ss_hot |               - |
| pair3.6x2.8_pfet2x2.75_nfet1.5x3 |  48.70 ss_hot |    40.31 ss_hot low | 59.67 ff_cold |    9.0-18.8 |    12.47 ss_hot |               - |
| pair3.6x2.8_pfet2x2.75_nfet2x3   |  48.78 ss_hot |    41.09 ss_hot low | 59.30 ff_cold |    9.0-18.7 |    12.45 ss_hot |               - |
| pair4.4x2.5_pfet2x2.5_nfet1.5x3  |  48.68 ss_hot |    40.08 ss_hot low | 58.96 ff_cold |    9.7-20.6 |    12.36 ss_hot |               - |
| pair4.4x2.5_pfet2x2.5_nfet2x3    |  48.76 ss_hot |    40.79 ss_hot low | 58.56 ff_cold |    9.7-20.5 |    12.34 ss_hot |               - |
| pair4x2.5_pfet2x2.75_nfet1.5x3   |  49.15 ss_hot |    40.75 ss_hot low | 58.02 ff_cold |    9.5-19.9 |    11.96 ss_hot |               - |
| pair3.6x2.8_pfet2x3_nfet1.5x3    |  49.25 ss_hot |    40.71 ss_hot low | 57.75 ff_cold |    9.0-18.6 |    11.86 ss_hot |               - |
| pair5x2_pfet1.5x2.5_nfet1.5x3    |  48.98 ss_hot |   40.15 ss_hot high | 57.44 ff_cold |   10.3-22.2 |    11.79 ss_hot |               - |
| pair5x2_pfet1.5x2.5_nfet2x3      |  49.05 ss_hot |   40.15 ss_hot high | 57.02 ff_cold |   10.3-22.1 |    11.78 ss_hot |               - |
