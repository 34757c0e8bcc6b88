# Wake cases

The table below was printed by `tclsh study/wake/cases.tcl /tmp/tg/wake_run2 -jobs 6`
on the schematic of commit f8bb3b4 (2026-12-25), 70 runs at the five CI corners.
The script varies `benches/integrator_wake.sp` and the integrator's schematic
and runs each deck with ngspice on one thread. Its table is copied here
unchanged.

| column | run |
|---|---|
| kick uA, line V | operating point with `pd` low, `rst` and `phi2` high and the reference on (`study/wake/kick.sp`) |
| wake us | the wake bench as it stands (200 ns delay, 0.5 pF line) |
| rst with pd | `rst` released together with `pd`; offset mV is the woken output's distance from the always-on output at the last transfer |
| no kick | the schematic without its kick pfet |
| largest delay ns | the reference delay raised from 200 ns in steps of 100 ns to 800 ns, with 0.5 pF on the line, up to the last delay before the first miss |
| largest line pF | the line capacitance at 0.5, 1, 2 and 4 pF with a 200 ns delay, likewise |

A run misses when `wake_us` exceeds the 2 us row or no transfer settles
(never, with the figure that the measurement gives it).

| corner | kick uA | line V | wake us | rst with pd: wake us | offset mV | no kick: wake us | largest delay ns | largest line pF |
|---|---|---|---|---|---|---|---|---|
| tt | 12.33 | 1.501 | 1.48 | never (8.48) | 74.1 | 1.48 | 700 | 2 |
| ss_cold | 9.93 | 1.651 | 1.48 | never (8.48) | 79.9 | never (8.48) | 700 | 2 |
| ss_hot | 7.15 | 1.421 | 1.48 | never (8.48) | 77.4 | never (8.48) | 600 | 1 |
| ff_hot | 13.83 | 1.525 | 1.48 | never (8.48) | 70.3 | 1.48 | 700 | 2 |
| ff_cold | 20.83 | 1.565 | 1.48 | never (8.48) | 70.6 | 1.48 | 700 | 4 |
At ff_cold every line capacitance tried passed, so 4 pF is the largest tried, not a limit.

## Extracted integrator

The second table was printed by

    tclsh study/wake/cases.tcl /tmp/wake_extracted -netlist build/extracted/sc_integrator.spice -jobs 3

at commit ef74dea, after `make` and `signoff extract signoff/sc_integrator.toml sc_integrator`
in the same tree. All 70 runs were made at the five CI corners. With
`-netlist` the decks include the flat extracted integrator, devices and
wiring capacitance, in place of the four schematics, so both the woken and the
always-on instance are extracted. The no-kick runs remove from it the one
transistor with `ibias` on its drain or source and `kickn` on its gate (X14 in
this extraction). The kick operating point reads the drain current of that
same device, because the schematic's XMkick does not exist by that name in the
extracted netlist. Every other column is made exactly as for the schematic.

| corner | kick uA | line V | wake us | rst with pd: wake us | offset mV | no kick: wake us | largest delay ns | largest line pF |
|---|---|---|---|---|---|---|---|---|
| tt | 12.33 | 1.501 | 1.48 | never (8.48) | 73.4 | 1.48 | 700 | 2 |
| ss_cold | 9.90 | 1.665 | 1.48 | never (8.48) | 79.6 | never (8.48) | 700 | 2 |
| ss_hot | 7.15 | 1.419 | 1.48 | never (8.48) | 49.5 | never (8.48) | 600 | 1 |
| ff_hot | 13.82 | 1.526 | 1.48 | never (8.48) | 23.0 | 1.48 | 600 | 2 |
| ff_cold | 20.83 | 1.563 | 1.48 | never (8.48) | 70.1 | 1.48 | 700 | 4 |

The wake figure at the stated 200 ns delay and 0.5 pF line is 1.48 us at
every corner, as on the schematic.

The largest delay at ff_hot falls from 700 ns to 600 ns. At 700 ns the woken
output stays about 0.127 mV from the always-on output from the third transfer
on, against a band of about 0.098 mV. The schematic passed the same case at
0.096 mV, so its 700 ns held almost no margin. The other corners keep their
largest delay.

The largest line capacitance is unchanged at every corner, and ss_hot still
misses at 2 pF.

The kick current lies within 0.03 uA of the schematic's at every corner, and
the line voltage within 14 mV (ss_cold, 1.665 V against 1.651 V).

Releasing `rst` together with `pd` still never settles, but the offset that
it leaves is smaller at the hot corners (49.5 mV against 77.4 mV at ss_hot,
23.0 mV against 70.3 mV at ff_hot) and within 1 mV elsewhere. The cause was
not looked into. Without the kick the verdicts are unchanged, although at
ss_cold the woken output stays 3.1 mV from the always-on output where the
schematic left 0.56 mV.
