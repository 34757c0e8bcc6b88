# Wake cases

The table below was printed by

    tclsh study/wake/cases.tcl /tmp/wake_ext3 -netlist /tmp/rc_ext_sc_integrator.spice -corners "tt ss_cold ss_hot ff_hot ff_cold" -jobs 5

on the extracted integrator of commit cf7540d (2026-12-26), taken by
`signoff extract signoff/sc_integrator.toml sc_integrator` after `make` in a
clone of that commit, 70 runs at the five CI corners. The script varies
`benches/integrator_wake.sp` and runs each deck with ngspice on one thread.
With `-netlist` the decks include the flat extracted integrator, devices and
wiring capacitance, in place of the four schematics, so both the woken and
the always-on instance are extracted. Its table is copied here unchanged.
The study was not run on the schematic of this commit; the schematic table
that this file held before described the kick as it was before commit
166dab1 and is not kept.

| column | run |
|---|---|
| kick uA, line V | `study/wake/kick.sp`: `pd` falls at 0.1 us with `rst` and `phi2` held high and the reference on, read at 2 us, when the kick and the line have settled with `kick_diode` joined to the line. The probe reads the drain current of the one transistor with `ibias` on its drain or source and `kickn` on its gate, because the schematic's XMkick does not exist by that name in the extracted netlist |
| wake us | the wake bench as it stands (200 ns delay, 0.5 pF line) |
| rst with pd | `rst` released together with `pd`; offset mV is the woken output's distance from the always-on output at the last transfer |
| no kick | the netlist without that transistor; `kick_diode` and its switch stay |
| largest delay ns | the reference delay raised from 200 ns in steps of 100 ns to 800 ns, with 0.5 pF on the line, up to the last delay before the first miss |
| largest line pF | the line capacitance at 0.5, 1, 2 and 4 pF with a 200 ns delay, likewise |

A run misses when `wake_us` exceeds the 2 us row or no transfer settles
(never, with the figure that the measurement gives it).

| corner | kick uA | line V | wake us | rst with pd: wake us | offset mV | no kick: wake us | largest delay ns | largest line pF |
|---|---|---|---|---|---|---|---|---|
| tt | 12.69 | 1.042 | 1.48 | never (8.48) | 76.0 | never (8.48) | 700 | 1 |
| ss_cold | 10.40 | 1.088 | 1.48 | never (8.48) | 82.5 | never (8.48) | 700 | 1 |
| ss_hot | 7.46 | 0.939 | 1.48 | never (8.48) | 43.4 | never (8.48) | 600 | 1 |
| ff_hot | 14.42 | 0.982 | 1.48 | never (8.48) | 13.6 | 1.48 | 600 | 1 |
| ff_cold | 21.34 | 1.111 | 1.48 | never (8.48) | 73.1 | 1.48 | 700 | 1 |

The wake figure at the stated 200 ns delay and 0.5 pF line is 1.48 us at
every corner. The block accepts a reference that starts 600 ns after `pd`
falls with 0.5 pF on the line, and 1 pF of line with a 200 ns delay, at
every corner. The closest of these is 600 ns at ss_hot, where the woken
output stays up to 0.087 mV from the always-on output against a band of
about 0.098 mV (run delay_600_ss_hot of this table); with 1 pF the largest
distance is 0.072 mV, at ss_hot (run line_1_ss_hot).

Without the kick pfet, `kick_diode` is still joined to the line through the
first `phi2` and sinks the reference current there, so tt joins the ss
corners that never settle.

Releasing `rst` together with `pd` never settles: the woken output stays
13.6 mV (ff_hot) to 82.5 mV (ss_cold) from the always-on output.
