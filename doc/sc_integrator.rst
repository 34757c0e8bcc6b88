Switched-capacitor integrator
=============================

The integrator is the parasitic-insensitive circuit of section 2 (figure 3)
of *The CMOS amplifier in switched-capacitor circuits*, built around the
load-compensated OTA of ``doc/ota.rst``. Its schematic is
``blocks/sc_integrator/sc_integrator.spice``, made of the cells ``ota``,
``tgate`` and ``caparray`` and of drawn clock-gating and wake devices whose
sizes are kept in ``blocks/sc_integrator/params.tcl``. The layout is drawn
by ``blocks/sc_integrator/layout.tcl`` from the procedures of the ``anilay``
package, and the block is signed off after extraction at every CI corner.
The figures below name the run that made them.

Circuit
-------

In phase 1 the switches S1 and S2 charge Cin to ``vin`` - ``vcm``. In phase 2
S3 connects the left plate of Cin to ``vcm`` and S4 its right plate to the
OTA's inverting input ``vg``, so the charge of Cin moves onto Cout between
``vg`` and ``out``. The OTA's non-inverting input is tied to ``vcm``. Each
period moves ``out`` by (Cin/Cout)(``vin`` - ``vcm``), a quarter of the input
difference, in the direction of the input.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - element
     - connection
     - control
   * - S1
     - ``vin`` to the left plate of Cin
     - closed in phase 1
   * - S2
     - right plate of Cin to ``vcm``
     - closed in phase 1
   * - S3
     - left plate of Cin to ``vcm``
     - closed in phase 2
   * - S4
     - right plate of Cin to ``vg``
     - closed in phase 2
   * - reset
     - ``vg`` to ``out``, across Cout
     - closed while ``rst`` is high
   * - park
     - ``out`` to ``vcm``
     - closed while ``pd`` is high
   * - CS switch
     - top plate of CS to ``vcm``
     - closed while ``phi2`` is low
   * - Cin
     - 2 units, bottom plate on the left (the driven side)
     -
   * - Cout
     - 8 units, bottom plate on ``out``, top plate on ``vg``
     -
   * - CS
     - 2 units, bottom plate on ``out``
     -

Every switch is the ``tgate`` cell (``doc/tgate.rst``) with its own local
inverter at L = 1 um. The capacitors are the ``caparray`` cell
(``doc/caparray.rst``), 0.25 pF units with Cout/Cin = 4. Its dummy units are
tied to ``vss``.

CS is the permanent load of a current-output amplifier (section 7 of the
reference paper). In phase 1 the OTA sees Cout in series with its own input
capacitance, and CS holds its unity-gain frequency below the mirror pole. In
phase 2 the feedback factor is lower and the next stage's sampling capacitor
loads ``out``, so CS is switched away while ``phi2`` is high (design review
R17). Its switch sits on the top plate, so the bottom plate stays on ``out``.

Clock gating and power-down
---------------------------

The clocks keep running while the block is powered down, because they are
shared at chip level. Each clock line passes two NOR gates before it reaches
its switches. The first, nK = NOR(``phiK``, ``pd``), is the clock's
complement while the block is enabled and low in power-down. n2 drives the
CS switch. The second, cK = NOR(nK, ``pd``), has the clock's own polarity,
closes the phase's switches and is low in power-down. One NOR gate of the
clock and ``pd`` cannot hold an active-high switch open in power-down, because
its output there is low, which is the closed state of the complement. In
each NOR gate the pfet on ``pd`` sits next to ``vdd``, so a clock that runs
in power-down moves no charge from ``vdd``, and every switch's inverter sees
a constant input.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - group
     - W/L in um
     - devices
   * - ``gate_n``
     - 1/1
     - the two nfets of each NOR gate, and the two of the kick's NAND gate
   * - ``gate_p``
     - 2/1
     - the two series pfets of each NOR gate, and the two pfets of the
       kick's NAND gate
   * - ``kick``
     - 0.5/3
     - the wake kick into ``ibias`` (section Wake)

While ``pd`` is high the OTA's own power-down path opens the bias line and
pulls its mirror gates off (``doc/ota.rst``), the park switch holds ``out`` at
``vcm``, and S1 to S4 and the CS switch are open. ``rst`` still acts, so a
reset held through power-down keeps Cout discharged. Every path from ``vdd``
to ``vss`` then holds one device with no gate drive: the OTA's tail and
mirror devices, the top pfet of each NOR gate, the inverter nfet of every
switch whose control is low, the inverter pfet of the park switch and the
c2 nfet of the kick's NAND gate.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - port
     - direction
     - function
   * - ``vdd``, ``vss``
     - supply
     - 3.0 V to 3.6 V, and ground
   * - ``vin``
     - input
     - signal, ``vcm`` ± 1.0 V
   * - ``vcm``
     - input
     - common-mode reference, ``vdd``/2
   * - ``phi1``, ``phi2``
     - input
     - non-overlapping clocks, 1 MHz, high = closed
   * - ``rst``
     - input
     - closes the switch across Cout
   * - ``pd``
     - input
     - power-down, active high
   * - ``ibias``
     - input
     - 1 uA reference current, sunk. The line may carry up to 1 pF, or
       start up to 600 ns after ``pd`` falls with 0.5 pF (section Wake)
   * - ``out``
     - output
     - ``vcm`` ± 0.75 V, loaded by up to 0.5 pF that is reset to ``vcm`` in
       phase 1 and joins ``out`` in phase 2

The output is a current source with no resistive drive, so ``out`` may only
be loaded by capacitance: a sampling capacitor of the next stage, switched as
above, of up to 0.5 pF. A resistive load or a load that stays on ``out`` in
phase 1 was not simulated.

Every port is a 0.4 um metal3 pin on the lower edge of the layout. The x
positions are those of the pin centres from the lower-left corner, in
``build/mag/sc_integrator.block`` of commit a19990a.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - port
     - x in um
     -
     - port
     - x in um
   * - ``vss``
     - 55.425
     -
     - ``vdd``
     - 63.635
   * - ``pd``
     - 52.785
     -
     - ``ibias``
     - 74.6
   * - ``rst``
     - 56.225
     -
     - ``out``
     - 79.335
   * - ``phi2``
     - 58.625
     -
     - ``vcm``
     - 80.135
   * - ``phi1``
     - 59.425
     -
     - ``vin``
     - 61.535

Layout
------

.. figure:: layouts/sc_integrator.png

   The integrator (``doc/layouts/sc_integrator.png``, rendered from
   ``build/gds/sc_integrator.gds`` of commit a19990a by ``$PYTHON_EXE
   doc/layouts/render.py build/gds doc/layouts``). Metal2 is magenta, metal3
   cyan and metal4 olive.

The block is 96.26 um by 142.71 um, 13736.1 um2 by signoff's area figure
(13659.7 um2 before the OTA's resize of commit a19990a).
It is placed by ``anilay::place_rows`` in four rows from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - row
     - cells, from the left
   * - 0
     - the signed-off ``ota`` cell, placed as written by its own layout
       script (``anilay::block``), and the ten nfets of the clock gates and
       the kick's NAND gate in one ring (``sc_integrator_gn_0``)
   * - 1
     - the ten pfets of the gates in one ring (``sc_integrator_gp_0``) and
       the kick pfet in its own ring (``sc_integrator_gp_1``), 1.6 um right
       of the OTA
   * - 2
     - the seven switches, each a ``tgate`` cell of its own: reset, S4, S2,
       S3, S1, CS switch and park
   * - 3
     - the capacitor array ``sc_integrator_caps``, drawn by
       ``anilay::caparray`` from ``blocks/caparray/params.tcl`` with the
       integrator's nets on its buses, so that Cout's and CS's bottom plates
       share the ``out`` bus and the dummies sit on ``vss``

Every connection is a metal3 trunk of ``anilay::trunks``, with metal4 straps
where a net's trunks share no cell. Each trunk of the array's nets rises
from a switch or from an OTA pin into the array's bus strip and taps its bus
from below, 1.34 um or more under the lowest capm. The reset switch stands
over the OTA's ``inn`` and ``out`` pins, so one straight trunk carries
``vg`` from the OTA through the reset switch to the array's ``vg`` bus, and
another carries ``out`` the same way. The row shifts follow the OTA's width
and the x of those two pins, so a resized OTA is placed without edits as
long as ``out`` lies within 5 um of ``inn``. The ports run down over the
gate cells to the lower edge.

The virtual ground ``vg`` is made of the array's top plates of Cout, its
``vg`` bus, the trunk from the OTA's ``inn`` pin through the reset switch
(29 um) and a shorter trunk from S4 to the bus. The two trunks join through
the array's bus, so ``vg`` needs no metal4 strap of its own. In the extracted netlist of the sign-off run of commit
6f63806 (``tclsh study/ota_sizing/wiring.tcl NETLIST vg`` on
``build/signoff/sc_integrator/netlists/sc_integrator.spice``) ``vg`` carries
86.4 fF of wiring capacitance, against 45.1 fF on ``cout_top`` of the array
alone and 21.7 fF on ``inn`` of the OTA alone, so the block's own wiring adds
about 20 fF. Its largest parts are 28.8 fF to ``vss``, 23.6 fF to ``out``
(in parallel with Cout) and 11.7 fF to ``right``. The clock lines couple
0.73 fF (``c2``) and 0.37 fF (``rst``) to ``vg`` outside the switches, and
``phi1``, ``phi2``, ``n1``, ``c1`` and ``n2`` none. The sum of the wiring
over every net is 1502.3 fF, twice the 751.1 fF that PEX reports, as each
capacitor counts on both of its nets. After the OTA's resize (``signoff
run`` of commit a19990a) ``vg`` carries 84.7 fF and ``out`` 121.1 fF, and PEX
reports 762.0 fF for the block.

.. list-table:: Extracted wiring capacitance, run of commit 6f63806
   :header-rows: 1
   :widths: 20 20 60

   * - net
     - fF
     - made of
   * - ``vg``
     - 86.4
     - Cout's top plates, the ``vg`` bus, two trunks, the OTA's ``inn``
   * - ``out``
     - 121.0
     - Cout's and CS's bottom plates and bus, the OTA's output, the trunks
       to the reset and park switches and to the port
   * - ``left``
     - 46.3
     - Cin's bottom plates and bus, two trunks
   * - ``right``
     - 43.5
     - Cin's top plates and bus, two trunks
   * - ``csn``
     - 32.1
     - CS's top plates and bus, one trunk
   * - ``vcm``
     - 58.8
     - five trunks on a metal4 strap, the OTA's ``inp``

``make check-rings`` passes on ``build/gds/sc_integrator.gds``: 102
transistors in rings and 12 MiM units against the schematic's 102 and 12, with
5 dummies shorted to a rail not counted (commit a19990a).

Benches
-------

Both benches scale the reference current by the corner parameter
``iref_scale`` and run 1 MHz clocks with 20 ns of non-overlap and 1 ns edges.
The next stage's 0.5 pF sampling capacitor is reset to ``vcm`` in phase 1 and
joined to ``out`` in phase 2 through ideal switches of the bench.

``benches/integrator_step.sp`` resets Cout through the first period, then
holds ``vin`` at ``vcm`` - 1.0 V for three transfers (``out`` down to ``vcm``
- 0.75 V), at ``vcm`` + 1.0 V for six (up to ``vcm`` + 0.75 V), at ``vcm`` -
1.0 V for one, and then steps of 0.4 V each way. The transfers from the end
of the input range start at both ends of the output range. The settling
measurement ``benches/measure/settling.sp`` takes each phase 2 from the 50%
point of the rising edge of ``phi2`` to 2 ns before ``phi2`` starts to fall,
where the final value is taken, and gives the last exit from a band of 0.1% of
the transfer's step around it. The step counts from the output before the
edge, so the charge that the sampling capacitor shares with ``out`` as it
joins is part of the transfer. A transfer that has not settled within its
window is reported as the phase length plus 1 ns. ``settling_ns`` is the worst
transfer.

``benches/integrator_power.sp`` runs with ``vin`` at ``vcm`` + 0.25 V and
gives ``supply_ua``, the mean supply current over five periods from 3 us,
with the reference current included. At 10 us ``pd`` rises, the reference is
turned off with it and ``vin`` returns to ``vcm``, ``rst`` stays low and the
clocks keep running. ``disabled_na`` is the mean supply current over five
periods from 20 us.

Wake
----

The block wakes through a kick on the bias line. A NAND gate of c2 and
``rst`` drives the gate of a long pfet (``kick``, 0.5/3 um) from ``vdd`` to
``ibias``. It conducts while ``pd`` is low and both ``rst`` and ``phi2`` are
high, and sources 7 uA to 21 uA into the line (12 uA at tt, table below), so
the line and the OTA's bias diode charge in tens of nanoseconds instead of the
500 ns to 800 ns that the reference alone needs. Logic alone times the kick,
so it cannot stay on. When ``phi2`` falls the kick ends and the line settles on
the reference through the following ``phi1``. The park switch holds ``out``
at ``vcm`` through power-down, so the OTA wakes inside its linear range.

.. list-table:: Wake sequence, with times after ``pd`` falls at 1 MHz
   :header-rows: 1
   :widths: 24 76

   * - time
     - event
   * - 0
     - ``pd`` falls with the rising edge of ``phi2``, ``rst`` high. The kick
       charges the bias line
   * - up to 0.6 us
     - the reference current starts (0.2 us in the bench)
   * - 0.48 us
     - ``phi2`` falls and ends the kick
   * - 0.50 us to 0.98 us
     - ``phi1`` with ``rst`` still high, the line settles on the reference
   * - 0.99 us
     - ``rst`` falls, after ``phi1`` and before the next ``phi2``
   * - 1.00 us to 1.48 us
     - the first transfer, whose sample at its end is settled

Because the kick fires whenever ``rst`` is high in ``phi2``, ``rst`` must be
asserted for whole clock periods, a ``phi2`` and the ``phi1`` after it, so
that the line has a whole ``phi1`` to settle before a transfer.

``benches/integrator_wake.sp`` starts from the operating point in power-down
with ``rst`` high and the clocks running, and holds the ``ibias`` line
discharged, as the chip's reference does while it is powered down. ``pd`` falls
at 2.51 us with a rising edge of ``phi2``. The reference current starts
200 ns later into 0.5 pF of line capacitance, and ``rst`` falls at 3.5 us,
at the end of the following ``phi1``. An always-on instance in the same deck
gets the same clocks, ``vin`` and ``rst``, its own reference and line, and the
same sampling load on ``out``. The wake measurement
``benches/measure/wake.sp`` samples both outputs 2 ns before each ``phi2``
starts to fall. ``wake_us`` runs from ``pd`` falling to the end of the first
transfer from which on every sample of the woken instance lies within 0.1% of
the always-on instance's step at that transfer (with steps under 1 mV taken
as 1 mV). The bench hands ``rst`` to the measurement as ``wake_reset``,
which the measurement requires, and a transfer that ends before ``rst``
falls is not judged. Such a transfer
happens with Cout shorted, so both outputs sit at ``vcm`` plus their OTA's
offset and carry no sample. Judged, it let a sign-off run of the resized OTA
made before this rule report 0.48 us at tt and ff_cold, where the woken
offset had already come within 1 uV of the always-on one under the reset. If no transfer qualifies,
the figure is the run's last transfer end plus one period, with
``wake_unmatched`` set.

The listed cases below do not gate. They were run by ``tclsh
study/wake/cases.tcl RUNDIR -netlist build/extracted/sc_integrator.spice
-jobs 3`` on the extracted integrator of commit ef74dea (2026-12-25), 70 runs,
which varies the wake bench and prints the table that ``study/wake/results.md``
keeps beside the same table on the schematic of commit f8bb3b4. Both the
woken and the always-on instance are extracted.

.. list-table::
   :header-rows: 1
   :widths: 12 10 11 11 16 11 14 15

   * - corner
     - kick, uA
     - wake, us
     - ``rst`` with ``pd``, us
     - offset left on Cout, mV
     - no kick, us
     - largest delay, ns
     - largest line, pF
   * - tt
     - 12.33
     - 1.48
     - never
     - 73.4
     - 1.48
     - 700
     - 2
   * - ss_cold
     - 9.90
     - 1.48
     - never
     - 79.6
     - never
     - 700
     - 2
   * - ss_hot
     - 7.15
     - 1.48
     - never
     - 49.5
     - never
     - 600
     - 1
   * - ff_hot
     - 13.82
     - 1.48
     - never
     - 23.0
     - 1.48
     - 600
     - 2
   * - ff_cold
     - 20.83
     - 1.48
     - never
     - 70.1
     - 1.48
     - 700
     - 4

The kick current is read at the operating point with ``rst`` and ``phi2``
high and the reference on. Released together with ``pd``, ``rst`` opens
while the OTA is still off, and the woken output stays 23 mV to 80 mV from
the always-on output for the rest of the run (design review R1). Without the
kick the ss corners never settle, because the bias is not back when ``rst``
opens. The delay was raised in steps of 100 ns with 0.5 pF on the line, and
the line capacitance in steps of 0.5, 1, 2 and 4 pF with a delay of 200 ns.
The block therefore accepts a reference that starts up to 600 ns after
``pd`` falls with 0.5 pF on the line, or up to 1 pF of line capacitance with
a start-up delay of 200 ns, at every CI corner. At ff_cold 4 pF was the
largest line tried. Against the schematic only the largest delay at ff_hot
changed, from 700 ns to 600 ns.

Figures after extraction
------------------------

The figures come from ``signoff run signoff/sc_integrator.toml -j 8`` on
commit a19990a (2026-12-26), with the OTA resized for the low-supply gain
(``doc/ota.rst``), whose verdict is ``SIGNOFF PASS``. They are read from
``build/signoff/sc_integrator/spec/values.csv``. Every bench ran on the
extracted netlist of the whole integrator
(``build/signoff/sc_integrator/netlists/sc_integrator.spice``, devices and
wiring capacitance, no wire resistance). DRC, LVS (83 devices and 10 ports)
and PEX pass for ``sc_integrator``.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - corner
     - ``settling_ns``
     - ``supply_ua``
     - ``disabled_na``
     - ``wake_us``
   * - tt
     - 228.2
     - 21.35
     - 0.374
     - 1.48
   * - ss_cold
     - 268.6
     - 16.74
     - 0.244
     - 1.48
   * - ss_hot
     - 358.6
     - 17.16
     - 1.074
     - 1.48
   * - ff_hot
     - 221.4
     - 26.09
     - 1.482
     - 1.48
   * - ff_cold
     - 155.0
     - 25.67
     - 0.243
     - 1.48
   * - limit
     - 400
     - 50
     - 50
     - 2

Every row is met at every corner. The worst settling, 358.6 ns at ss_hot,
leaves 10% of the row and misses the design target of 250 ns to 330 ns at the
worst corner by 29 ns (design review R13). The sizing before the resize gave
368.6 ns there (``signoff run`` of commit 6f63806). Extraction
slows every corner by 8% to 13% against the schematic. Most of that comes
from the parasitics inside the array and the OTA, which the schematic
leaves out: 86.4 fF on ``vg`` lowers the feedback factor Cout/(Cout + Cin +
Ce) by about 3%, and 121.0 fF on ``out`` adds to the load of the transfer
phase. The supply current rises by 0.45 uA (tt) to 1.25 uA (ff_hot), and the
disabled current to 1.49 nA at ff_hot. The extracted devices carry their
drawn junction areas and perimeters, which the schematic leaves out, and the
disabled current is made of junction and sub-threshold leakage.

.. figure:: plots/settling_ss_hot.png

   The worst transfer at ss_hot on the extracted integrator, from the step
   bench's run in the ``signoff run`` of commit a19990a, drawn by ``$PYTHON_EXE
   doc/plots/plots.py build/signoff/sc_integrator/spec doc/plots`` (needs
   matplotlib). The output first moves the wrong way as the sampling load and
   Cin share their charge, slews, and is within 0.1% of its step at 358.6 ns.

.. figure:: plots/wake_tt.png

   The wake bench at tt in the same run, drawn by the same script: ``pd``
   falls at 2.51 us, and from the first transfer after ``rst`` falls the woken
   output follows the always-on instance.

Settling over Cout
------------------

``benches/cout_sweep.sp`` rebuilds the integrator four times around the
extracted OTA, with kit MiM capacitors for Cout of 1, 2, 3 and 4 pF (single
squares of 22.2, 31.46, 38.57 and 44.56 um), Cin and CS of two 11 um units
each, ideal switches and the step bench's clocks and sampling load. Each
copy's input is scaled by Cout/(4 Cin), so every output walks the step
bench's staircase. It prints the worst settling of each copy and
``settling_spread_pct``, (max - min)/min, which the stretch row
``settling_spread`` reads. The figures come from ``signoff sim
signoff/sc_integrator.toml cout_sweep -j 3`` on commit 7d9a4af.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - corner
     - 1 pF, ns
     - 2 pF, ns
     - 3 pF, ns
     - 4 pF, ns
     - spread, %
   * - tt
     - 193.3
     - 191.9
     - 207.1
     - 227.2
     - 18.4
   * - ss_cold
     - 211.4
     - 221.7
     - 247.6
     - 278.7
     - 31.8, missed
   * - ss_hot
     - 303.8
     - 303.1
     - 325.1
     - 353.0
     - 16.5
   * - ff_hot
     - 193.8
     - 182.6
     - 189.4
     - 202.0
     - 10.7
   * - ff_cold
     - 131.1
     - 129.8
     - 140.7
     - 154.7
     - 19.1

The stretch row is missed at ss_cold, where settling grows with Cout from
211 ns to 279 ns. It gates nothing. With the OTA resized for the low-supply
gain, the ``signoff run`` of commit a19990a gives a spread of 19.3% at tt,
34.3% at ss_cold, 17.3% at ss_hot, 11.7% at ff_hot and 28.2% at ff_cold, so
the row is missed at ss_cold and ff_cold. Because the 4 pF copy's input reaches
``vcm`` ± 2.0 V, past the supplies, the bench's ideal switches pass inputs
that the block's own switches could not. ``doc/paper_relations.rst``
compares the settling time constant of the same copies with the reference
paper's relation.

Fault mirror_half_ratio
-----------------------

``tests/faults/mirror_half_ratio.patch`` draws M3a and M3b, the outputs of
both pfet mirrors, with one finger instead of two, so that b falls from 1
to 1/2 (``doc/ota.rst``). ``signoff run`` builds the patched copy with
``make``, extracts it and runs the step bench. In the run of commit a19990a
the fault was caught by ``spec:settling``:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - corner
     - ``settling_ns`` with b/2
     - as built
   * - tt
     - 447.1
     - 228.2
   * - ss_cold
     - 466.7
     - 268.6
   * - ss_hot
     - 481 (9 of 12 transfers never settle)
     - 358.6
   * - ff_hot
     - 440.3
     - 221.4
   * - ff_cold
     - 336.9
     - 155.0

The fault misses the 400 ns row at every corner but ff_cold. A transfer
that has not settled within its window is reported as the phase length plus
1 ns, so 481 ns at ss_hot is a bound, not a settling time.

Figures on the schematic
------------------------

The figures come from ``signoff sim signoff/sc_integrator.toml
integrator_step integrator_power integrator_wake --schematic -j 8`` on commit
a19990a (2026-12-26), with the resized OTA. The OTA, switches and capacitors
are their schematics, without wiring.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - corner
     - ``settling_ns``
     - ``supply_ua``
     - ``disabled_na``
     - ``wake_us``
   * - tt
     - 206.0
     - 20.90
     - 0.088
     - 1.48
   * - ss_cold
     - 238.1
     - 17.18
     - 0.010
     - 1.48
   * - ss_hot
     - 317.3
     - 17.29
     - 0.234
     - 1.48
   * - ff_hot
     - 198.9
     - 24.86
     - 0.629
     - 1.48
   * - ff_cold
     - 143.5
     - 24.06
     - 0.020
     - 1.48

The rows are 400 ns, 50 uA, 50 nA and 2 us. The worst transfer is one of
the two from ``vcm`` ± 0.5 V to ``vcm`` ± 0.75 V with ``vin`` at the end of
its range on the same side, at 3.5 us (tt and the ff corners) or 9.5 us (the
ss corners). At ss_hot the schematic leaves 21% of the settling row, of
which extraction takes 10 points.

Three figures are held against a second calculation in
``tests/tcl/integrator_benches.test``. The worst transfer at tt is compared
with slewing at I0/CT over 0.65 (``vin`` - ``vcm``) followed by linear
settling with tau = CT/(beta gm1), where CT = CST + Cout (Cin + Ce)/(Cout +
Cin + Ce) and beta = Cout/(Cout + Cin + Ce), from gm1, I0 and the input
pair's gate capacitance at the operating point (53.8 uS, 9.77 uA and 115 fF).
That gives 202.7 ns against 206.0 ns. The disabled current at ff_hot is
compared with the sum of the drain currents of the 18 blocking devices at the
operating point with the clocks stopped (about 0.64 nA). Of that sum the
OTA's tail takes 0.28 nA and the six inverter nfets of the switches 0.05 nA
each. The wake figure at tt is compared with a count of phases from ``pd``
falling to the end of the first transfer, three half periods less one
non-overlap gap (1.48 us), within one phase.
