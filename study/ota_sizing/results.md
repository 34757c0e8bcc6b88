# OTA sizing study

The sizing of the OTA was chosen on the schematic with `study/ota_sizing/sweep.tcl`
(ngspice-45, sky130A from `$PDK_ROOT`, one thread per run). The script runs the project's own
benches `benches/ota_ac.sp` and `benches/ota_offset.sp` on a copy of `blocks/ota/ota.spice` with
each candidate's sizes, at the five CI corners of `signoff/sc_integrator.limits.toml`. In the
loop-gain runs, 15 fF of wiring is placed from each mirror node (`pa`, `pb`, `nm`) to ground
unless a `-wiring` value is given. RUNDIR is any empty folder, and no figure depends on it, nor
on the number of runs at a time. The candidates are listed in `chosen.tcl` (the block as drawn,
named `chosen`, and the sizings it is compared with), `grid.tcl`, `local.tcl` and
`after_layout.tcl`.

Each table below names the command that printed it. The table of the section "Tail ratio" was
printed on 2026-12-25 by the script as it stands, two runs at a time. Every other table is as
committed in 19a21be, printed four runs at a time, before `benches/ota_ac.sp` held `out`
through its own `out_shift` source, and has not been printed again. Those tables keep the
column and candidate names of that time: `pm_deg`, `ugf_MHz` and `3sig_mV` are now printed as `phase_margin_deg`,
`unity_gain_MHz` and `3sigma_mV`, and `chosen_i4` is now `chosen_tail4`. On 2026-12-25 the
loop-gain columns of `sketch` and `small_pfet` at ss_hot, ff_hot and ff_cold in the first table
were printed again by the present script without mismatch samples and came out identical.

| column | meaning |
| --- | --- |
| gain_dB, pm_deg, ugf_MHz | figures of `benches/measure/loop_gain.sp` with the output at vcm |
| +1V_dB, -1V_dB | loop gain with the output held 1 V above or below vcm and both inputs at vcm |
| I0_uA, ota_uA | tail current, and supply current of the OTA without the 1 uA reference |
| pelgrom | 3-sigma offset in mV from the operating point and the kit's threshold-mismatch coefficients |
| mean_mV, 3sig_mV | mean and 3 sigma about the mean of `offset_mv` over the mismatch samples (seeds 1 to N) |

The ±1 V gain columns are the study's own and belong to no row of the specification. The
`dc_gain` row is judged at vcm and vcm ± 0.75 V on the extracted OTA, whose figures are in
`doc/ota.rst`.

## How the sizing was reached

### Before layout

The first sizing (`before_layout` in `chosen.tcl`) was chosen with 15 fF per mirror node from
the 480 candidates of `grid.tcl` and then the 144 of `local.tcl` around its best rows, all with
the tail at 6 fingers (section "Grids"). It had the pair at 16/2.5 um per side and the pfets at
1.25/2.7 um per finger, and it met phase margin and offset at every CI corner (the
`before_layout` rows of the first table), as design review R3 asks before layout.

### After layout

The drawn layout carries more wiring on `pa`, `pb` and `nm` than the 15 fF planned. With the
first sizing the extracted OTA gave 54.29 degrees at ff_cold, below the 55-degree row
(`signoff sim signoff/sc_integrator.toml ota_ac --corner ff_cold` on the layout drawn with those
sizes). The sizing was then chosen again with 25 fF per mirror node over the 72 candidates of
`after_layout.tcl` (section "Sizing after layout"). The chosen row has the highest least phase
margin of those that keep 46 dB of gain at vcm, 9 MHz of unity-gain frequency at every corner
and a Pelgrom offset of 13 mV or less. It is the sizing that `blocks/ota/params.tcl` now holds.
With 25 fF per node it keeps about 3 degrees more phase margin at ff_cold than the first sizing
(section "25 fF of wiring per mirror node").

Over 200 samples on the schematic (section "200 mismatch samples"), mean - 3 sigma of the chosen
sizing lies beyond -12.5 mV at every corner except ss_cold, and the mean is most negative at
ff_hot, where the 3 sigma alone exceeds 12.5 mV. Design review R18 sets 12.5 mV on both sides
over 200 extracted samples, so on these figures the resize that the open offset row needs must
lower both the mean and the 3 sigma.

### Shape of the sizing

* The pfets are 2.4 um long. In the kit's pfet model the impact-ionisation parameter beta0 of
  the 2 um to 4 um bin falls steeply as L approaches 2 um, and the substrate current of M3a then
  lowers the output resistance at 3.6 V. The review's sketch (`sketch`: pair 20/2 um, pfets
  4/2 um per finger, nfet mirror 6/3 um) has the least gain at ff_hot and the least phase margin
  of the first table.
* The pfet mirror's share of the offset grows with gm2/gm1, while the mirror pole needs a high
  gm2 over the node capacitance. Once the node holds about 25 fF of wiring, a shorter pfet
  raises gm2 more than it adds gate capacitance, which moved the pfets from 2.7 um to 2.4 um.
* The pair is 14/3 um per side. Raising I0 raises gm1 nearly in proportion (weak inversion) but
  gm2 only as its square root (strong inversion), so at a fixed pair the phase margin falls as
  I0 rises. The longer pair moves gm1 towards its strong-inversion value, so the larger I0 of
  8 fingers keeps the unity-gain frequency at ss_hot above that of the first sizing while the
  phase margin at ff_cold rises.
* The nfet mirror (0.75/3 um per finger) is small, because its node adds a pole in the M1b half
  of the signal path only, and its share of the offset stays under that of the pfet mirrors.

### Tail current

The tail ratio sets I0 as a whole number of bias fingers. Each step of two fingers moves the
least phase margin by 0.8 to 1.9 degrees and the Pelgrom offset by 0.6 to 1.6 mV, and lowers
the gain at vcm ± 1 V (section "Tail ratio"). The integrator's settling runs will set the tail
for least power, and design review R17 bounds it from above through the gain at vcm - 0.75 V.
Those runs are not built yet.

## Chosen sizing, the sizing chosen before layout, the review's sketch and an earlier pick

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

## Tail ratio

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

## 200 mismatch samples

`tclsh study/ota_sizing/sweep.tcl study/ota_sizing/chosen.tcl RUNDIR -samples 200 -only chosen`

| candidate    | corner   | gain_dB |  +1V_dB |  -1V_dB |  pm_deg | ugf_MHz |   I0_uA |  ota_uA |  pelgrom | mean_mV | 3sig_mV | samples |
| ---          | ---      |     --- |     --- |     --- |     --- |     --- |     --- |     --- |      --- |     --- |     --- |     --- |
| chosen       | tt       |   51.23 |   43.88 |   45.72 |   64.93 |   15.99 |    7.83 |   15.78 |    11.88 |   -0.94 |   12.46 | 200/200 |
| chosen       | ss_cold  |   52.56 |   43.94 |   44.49 |   64.33 |   17.08 |    6.47 |   12.97 |    11.61 |   -0.41 |   12.06 | 200/200 |
| chosen       | ss_hot   |   48.12 |   32.91 |   33.35 |   67.41 |   10.81 |    6.49 |   13.06 |    12.91 |   -0.97 |   13.70 | 200/200 |
| chosen       | ff_hot   |   49.24 |   41.58 |   44.93 |   65.85 |   14.29 |    9.28 |   18.80 |    12.33 |   -1.77 |   13.14 | 200/200 |
| chosen       | ff_cold  |   53.50 |   48.09 |   50.84 |   63.16 |   22.13 |    8.99 |   18.16 |    11.31 |   -0.99 |   11.74 | 200/200 |

## 25 fF of wiring per mirror node

`tclsh study/ota_sizing/sweep.tcl study/ota_sizing/chosen.tcl RUNDIR -wiring 25f -only "chosen before_layout sketch small_pfet" -table summary`

| candidate                        | least gain_dB |   least ±1V gain_dB |  least pm_deg |     ugf_MHz | most pelgrom_mV |    most 3sig_mV |
| ---                              |           --- |                 --- |           --- |         --- |             --- |             --- |
| chosen                           |  48.12 ss_hot |   32.91 ss_hot high | 58.87 ff_cold |   10.6-21.6 |    12.91 ss_hot |               - |
| before_layout                    |  50.87 ss_hot |   37.13 ss_hot high | 55.63 ff_cold |    9.3-19.4 |    12.04 ss_hot |               - |
| sketch                           |  40.46 ff_hot |    37.26 ff_hot low | 55.00 ff_cold |   10.2-23.1 |    13.28 ss_hot |               - |
| small_pfet                       |  49.32 ss_hot |   26.06 ss_hot high | 55.48 ff_cold |    9.1-19.2 |    11.98 ss_hot |               - |

## Sizing after layout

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

## Grids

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
