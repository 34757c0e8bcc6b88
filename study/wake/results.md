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
