# OTA sizing study

The OTA is sized on its extracted layout. `study/ota_sizing/extracted.sh RUNDIR NAME
[GROUP.KEY=VALUE ...] [shifts=X,X,X,X,X]` copies the project into RUNDIR/NAME, sets the given
sizes in `blocks/ota/params.tcl` and in the schematic, and the given row shifts in
`blocks/ota/layout.tcl` where the drawn ones leave a trunk without room, then draws and extracts
the OTA alone and runs `signoff sim` on it: the transfer bench `study/ota_sizing/transfer.sp`
through `study/ota_sizing/transfer.toml` and `ota_ac` through `signoff/sc_integrator.toml`, at the
seven corners of `signoff/sc_integrator.limits.toml` (ngspice-45, sky130A from `$PDK_ROOT`, one
thread per run). It prints the worst settling time of each corner, every gain and every phase
margin. The offset of each candidate comes from

    tclsh study/ota_sizing/offset_stats.tcl run RUNDIR/NAME/build/signoff/sc_integrator.sim.ota_ac/netlists/ota.spice \
        OFFSETS -corners "ss_hot ff_hot" -first 30001 -samples 1000 -jobs 8

over seeds 30001 to 31000, which overlap neither the CI's seeds (1 to 200) nor the seed sets of the
design review. ss_hot and ff_hot are the two corners where the OTA before the resize missed the
offset target. `tclsh study/ota_sizing/wiring.tcl NETLIST` prints the extracted wiring of each net
of a netlist whose nets carry their names, as the one of `signoff run` does.

## Targets

| figure | target |
| --- | --- |
| gain at `out_shift` -0.75, 0 and +0.75 V | 40 dB at the two corners of 3.0 V, 125 C and 1.2 times the reference (the row `dc_gain_low_supply`), 42 dB at the five CI corners |
| phase margin at 0.5 pF | 57 degrees at all seven corners |
| offset, \|mean\| + 3 sigma | 12.5 mV at every CI corner over seeds 30001 to 31000 |
| integrator settling after extraction | no worse than 368.6 ns at ss_hot, 330 ns as the design target |
| OTA supply current at tt | 21.56 uA (10% above 19.60 uA) |
| OTA area | 3000 um2 |
| wiring on each mirror node | 15 fF, the figure the plan's sizing assumed |

## Resize on the extracted OTA

Every candidate keeps the pair at 3.5/4 um with four fingers per side (except `pair4.5`), the
tail at ten bias fingers and b = 1. The pfet mirrors `pmirror` and `pout` always share one size.
The runs were made on 2026-12-26 on commit a19990a with the commands below, three candidates at
a time (`nm1.2` alone), and the offsets one candidate at a time with eight runs in parallel.

| run | arguments of `extracted.sh` after RUNDIR and NAME |
| --- | --- |
| `before` | `pmirror.w=1.5 pout.w=1.5 nmirror.w=0.75 nmirror.l=3.5 nmirror.nf=2 shifts=0,0,14.3,0,10.5` |
| `pfet2` | `pmirror.w=2 pout.w=2 nmirror.w=0.75 nmirror.l=3.5 nmirror.nf=2 shifts=0,0,14.3,0,10.5` |
| `nm3` | `pmirror.w=2 pout.w=2 nmirror.w=0.75 nmirror.l=3 nmirror.nf=2 shifts=0,0,14.3,0,10.5` |
| `nm2.7` | `pmirror.w=1.75 pout.w=1.75 nmirror.w=0.75 nmirror.l=2.7 nmirror.nf=2 shifts=0,0,14.3,0,10.5` |
| `pm57` | `pmirror.w=1.85 pout.w=1.85 pmirror.l=3.2 pout.l=3.2 nmirror.w=0.75 nmirror.l=2.7 nmirror.nf=2 shifts=0,0,14.3,0,10.5` |
| `nm1.2` | `nmirror.w=1.2 nmirror.l=3.75 nmirror.nf=2 shifts=0,0,14.3,0,10.5` |
| `pair4.5` | `pmirror.w=2 pout.w=2 nmirror.w=0.75 nmirror.l=2.75 nmirror.nf=2 pair.w=4.5 shifts=0,0,14.3,0,10.5` |
| `pfet4` | `pmirror.w=2.5 pout.w=2.5 pmirror.l=4 pout.l=4 nmirror.w=0.75 nmirror.l=2.75 nmirror.nf=2 shifts=0,0,21,0,14` |
| `nf4_3.5` | `nmirror.w=0.55 nmirror.l=3.5` |
| `chosen` | none: the sizing as drawn |
| `nf4_4` | `nmirror.l=4 shifts=0,0,23.3,9,0` |
| `nf4_4.25` | `nmirror.w=0.65 nmirror.l=4.25 shifts=0,0,23.3,9,0` |
| `nf4_4.5` | `nmirror.w=0.7 nmirror.l=4.5 shifts=0,0,23.3,9,0` |

In the table, widths and lengths are per finger in um, the nfet mirror is M4 and M5 each, the
gains are the least over the three output levels, settling is the study bench's worst transfer
at ss_hot, the offsets are mean - 3 sigma over the 1000 samples (the larger side at every run),
the wiring is that of `pa`, `pb` and `nm` in fF, and the area is the OTA's bounding box.

| run | pfet mirrors | nfet mirror | least gain, CI corners (dB) | least gain, 3.0 V 125 C 1.2x (dB) | least phase margin (deg) | settling at ss_hot (ns) | offset at ss_hot (mV) | offset at ff_hot (mV) | wiring (fF) | area (um2) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| `before` | 1.5/3 | 0.75/3.5 x 2 | 43.17 | 38.15 | 58.06 ff_cold | 319.5 | -11.99 | -12.64 | 14.42, 12.45, 12.07 | 2194.7 |
| `pfet2` | 2/3 | 0.75/3.5 x 2 | 44.22 | 38.22 | 57.12 ff_cold | 316.4 | -12.69 | -13.22 | 14.97, 12.84, 12.66 | 2217.4 |
| `nm3` | 2/3 | 0.75/3 x 2 | 45.11 | 39.87 | 57.94 ff_cold | 317.9 | -12.36 | -13.07 | 14.99, 12.87, 12.89 | 2217.4 |
| `nm2.7` | 1.75/3 | 0.75/2.7 x 2 | 44.32 | 40.35 | 59.09 ff_cold | 320.6 | -13.75 | -14.59 | 14.71, 12.78, 11.36 | 2206.0 |
| `pm57` | 1.85/3.2 | 0.75/2.7 x 2 | 44.89 | 40.52 | 57.34 ff_cold | 316.7 | -13.25 | -14.04 | 15.06, 13.09, 11.57 | 2320.6 |
| `nm1.2` | 1.85/3 | 1.2/3.75 x 2 | 42.99 | 40.02 | 56.36 ff_cold | 311.6 | -12.59 | -13.28 | 14.69, 12.69, 13.14 | 2210.6 |
| `pair4.5` | 2/3 | 0.75/2.75 x 2 | 45.94 | 41.22 | 53.91 ff_cold | 294.7 | -12.20 | -12.79 | 15.62, 13.47, 12.60 | 2308.2 |
| `pfet4` | 2.5/4 | 0.75/2.75 x 2 | 46.96 | 40.84 | 49.71 ff_cold | 294.9 | -11.72 | -12.45 | 16.76, 14.99, 12.97 | 2825.0 |
| `nf4_3.5` | 1.85/3 | 0.55/3.5 x 4 | 44.04 | 40.60 | 56.66 ff_cold | 311.5 | -12.88 | -13.43 | 14.56, 12.85, 17.31 | 2210.6 |
| `chosen` | 1.85/3 | 0.6/3.75 x 4 | 44.15 | 40.69 | 55.96 ff_cold | 309.6 | -12.53 | -13.02 | 14.57, 12.73, 18.80 | 2303.6 |
| `nf4_4` | 1.85/3 | 0.6/4 x 4 | 44.18 | 40.71 | 55.21 ff_cold | 307.9 | -12.96 | -13.42 | 15.37, 14.01, 18.33 | 2641.8 |
| `nf4_4.25` | 1.85/3 | 0.65/4.25 x 4 | 44.26 | 40.78 | 54.67 ff_cold | 306.0 | - | - | 15.13, 14.00, 18.95 | 2641.8 |
| `nf4_4.5` | 1.85/3 | 0.7/4.5 x 4 | 44.33 | 40.84 | 54.09 ff_cold | 304.1 | -12.56 | -12.91 | 14.96, 14.00, 19.54 | 2668.6 |

`nf4_4.25` was not run for offset, because its phase margin is below the 55-degree row. The mean
offset at ff_hot over the same samples is -1.38 mV for `before`, -1.93 mV for `pm57` and -1.80 mV
for `chosen`.

## What the gain row asks

At 3.0 V, 125 C and 1.2 times the reference, `out` at vcm - 0.75 V is 0.75 V above `vss`, where
the nfet mirror's output device M5 carries 6.3 uA with a saturation voltage of 0.57 V at
0.75/3.5 um, and at vcm + 0.75 V M3a has 0.75 V of source-drain voltage against a saturation
voltage of 0.63 V at 1.5/3 um (operating point of the schematic before the resize at
ss_rc_low_iref_high). Both lower the output resistance, so the gain falls
to 38.15 dB (`before`). The current cannot be lowered, because the settling row needs it, so
each output device needs a larger W/L: at least 0.58 for each pfet finger (1.75/3 um) and at
least 0.55 for each of M4 and M5 (0.75/2.7 um with two fingers). Widening the pfet mirrors alone
leaves the low end where it was (`pfet2`), and the nfet mirror at 0.75/3 um still misses 40 dB
by 0.13 dB at ff (`nm3`). An nfet mirror finger of 1 um or wider falls into another width bin of
the kit's model, whose output conductance is higher: `nm1.2` has the W/L of `chosen` in two fingers
and leaves the gain at 40.02 dB, no margin on the row, with a mean offset of -2.36 mV at
ff_hot.

## Which targets gave way

The same three sizes set the gain, the offset and the phase margin. The offset of each mirror
falls as 1/L at a fixed current, whatever its width. The gain asks for the W/L above. The mirror
poles fall with the gate area, which for a given W/L grows as L squared, and the wiring of a
mirror node grows with the length of its cell. Across the table, a degree of phase margin at
ff_cold buys about 0.2 mV to 0.6 mV of offset at ff_hot. The 1000-sample figure itself scatters by
about 0.3 mV (one standard deviation), and each layout deals the seeds new draws: `nm3` gives
-13.07 mV at ff_hot over seeds 30001 to 31000 and -14.27 mV over seeds 40001 to 41000, and the
neighbouring candidates with four nfet mirror fingers do not order by their length. No candidate
meets the offset and the phase-margin targets together with the gain row. Three attempts are
recorded:

1. Phase margin held (`pm57`): the nfet mirror at 0.75/2.7 um with two fingers keeps `nm` short,
   and the pfets at 1.85/3.2 um give back part of the offset. The phase margin is 57.34 degrees
   at ff_cold and the gain 40.52 dB, but the offset is -14.04 mV at ff_hot and -13.25 mV at
   ss_hot, 1.5 mV past the target and less than 1 mV inside the 15 mV row. `pa` carries
   15.06 fF.
2. Offset held (`pfet4`): pfet mirrors of 2.5/4 um meet the target at both corners (-12.45 mV at
   ff_hot, -11.72 mV at ss_hot), but the phase margin falls to 49.71 degrees, below the 55-degree
   row. The nfet mirror lengthened with four fingers (`nf4_4.5`) reaches -12.91 mV at ff_hot at
   54.09 degrees, also below the row.
3. Both targets given way in part (`chosen`): the nfet mirror drawn with four fingers of
   0.6/3.75 um per device. Its length of 3.75 um against 2.7 um lowers the nfet mirror's offset,
   which falls as 1/L, and its four fingers give the W/L for the gain with 0.69 dB to spare. The
   offset is -13.02 mV at ff_hot and -12.53 mV at ss_hot, the phase margin 55.96 degrees at
   ff_cold and 56.90 degrees at ss_cold (57 degrees or more at the other five corners), and the
   gain 40.69 dB.

The chosen sizing keeps the offset about where it was before the resize (design review R22):
over 4000 samples at ff_hot (seeds 50001 to 54000, `offset_stats.tcl` on the netlist of the
`signoff run` of commit a19990a) it gives -13.22 mV, against -13.10 mV for the OTA of commit
db743ad over the same seeds. The phase-margin target gives way at ff_cold and ss_cold by up to
1.04 degrees and the offset target at ss_hot and ff_hot by up to 0.52 mV. The nfet mirror's node
carries 18.80 fF, above the 15 fF that the plan's sizing assumed, because the cell of eight 3.75
um fingers and its two dummies is 42.7 um long. The phase margin above already includes that
wiring. The other targets hold: 44.15 dB at the CI corners, 358.6 ns of integrator settling at
ss_hot, 19.62 uA of OTA supply at tt and 2338.9 um2.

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
vcm + 0.75 V, followed by one transfer each with `vin` at vcm - 0.4 V and vcm + 0.4 V.

`benches/measure/settling.sp` measures every transfer from the 50% point of `phi2` rising to
the last exit from a band of 0.1% of the transfer's step around the value 2 ns before `phi2`
starts to fall, and prints the worst as `settling_ns`. A transfer still outside the band within
10 ns of that point counts as not settled and is reported as the phase length plus 1 ns.
`tests/tcl/settling.test` holds its tests on synthetic waveforms.

The worst transfer at every corner is the one from vcm + 0.5 V to vcm + 0.75 V with `vin` at
vcm + 1.0 V. The sampling capacitor arrives at vcm and pulls `out` towards vcm, and Cin's left
plate falls by 1 V, so `out` first moves the wrong way before the OTA slews it back.

The bench is checked at tt against a hand calculation. The pair and the tail were not resized,
and the schematic at tt gives gm1 = 54.2 uS and I0 = 9.77 uA (`tclsh study/ota_sizing/sweep.tcl
tests/cases/ota_sizing/one_candidate.tcl RUNDIR -corners tt`, 2026-12-26). With the OTA's input
capacitance taken as half the pair's gate capacitance, about 0.06 pF, the charge balance when
`phi2` closes puts `out` 0.60 V lower and the inverting input 0.64 V lower. `out` must then travel
from vcm - 0.10 V to vcm + 0.75 V. The load on `out` is 0.55 pF (sampling capacitor and output
node) plus Cout in series with Cin and the input's 0.16 pF, in all 1.05 pF, and beta is
2/2.66 = 0.75. The OTA slews at I0 / 1.05 pF = 9.3 V/us until the input lies within
I0/gm1 = 0.18 V, which takes 65 ns, and then settles from 0.24 V to 0.25 mV with
tau = 1.05 pF / (0.75 gm1) = 25.7 ns, which takes 177 ns. The sum, 242 ns, lies 12% above the
215.8 ns that the bench gives on the extracted `chosen` at tt.

## Offset over many samples

`study/ota_sizing/offset_stats.tcl` runs `benches/ota_offset.sp` on a netlist of the OTA with
mismatch on, one run per seed from a first seed, one thread per run, with the kit header that
`signoff` writes, and prints the mean, the sample sigma, mean - 3 sigma and mean + 3 sigma at
each corner. `-windows 40 200` adds the same figures over disjoint windows of the run in seed
order, judged as the CI row judges its samples. `-groups` runs the deck again with the mismatch
of one device group only, which it selects by the gate net of each transistor. A run that
fails, or a log without exactly one readable `offset_mv`, stops the script with an error.
`tests/tcl/offset_stats.test` holds its tests.

The kit draws each transistor's threshold mismatch as a Gaussian divided by sqrt(l w mult) and
uses `mult` nowhere else. A group run therefore sets `mult=1e12` on every transistor outside
the group, which takes those transistors out of the draw without moving the operating point,
while the group's own transistors get the same draws as in the full run of the same seed.

On the extracted netlist of the `signoff run` of commit a19990a,
`tclsh study/ota_sizing/offset_stats.tcl run NETLIST RUNDIR -corners ff_hot -first 1 -samples
200` gives the same mean - 3 sigma and mean + 3 sigma at ff_hot as the CI's offset row of that
run, -14.60 mV and +10.11 mV, because the seeds and the header are the same. `doc/ota.rst`
gives the chosen sizing's figures at every corner, its 1000-sample offsets and the share of each
device group.
