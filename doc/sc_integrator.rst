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
     - the nfets of the NOR gates, of the kick's two latches, its NAND gate
       and its inverter
   * - ``gate_p``
     - 2/1
     - the pfets of the same gates
   * - ``kick``
     - 0.5/3
     - the wake kick into ``ibias`` (section Wake)
   * - ``kick_diode``
     - 2.5/2, 4 fingers
     - the diode that sinks the kick (section Wake)
   * - ``kick_switch``
     - 2.5/2
     - the switch that joins it to ``ibias`` during the kick

While ``pd`` is high the OTA's own power-down path opens the bias line and
pulls its mirror gates off (``doc/ota.rst``), the park switch holds ``out`` at
``vcm``, and S1 to S4 and the CS switch are open. ``rst`` still acts, so a
reset held through power-down keeps Cout discharged. Without it the charge on
Cout is not kept. Every path from ``vdd`` to ``vss`` then holds one device
with no gate drive: the OTA's tail and mirror devices, the top pfet of each
NOR gate on ``pd``, the inverter nfet of every switch whose control is low,
the inverter pfet of the park switch, the nfets of the two latch gates whose
outputs are high (section Wake), the c2 nfet of the kick's NAND gate and the
pfet of its inverter.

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
     - closes the switch across Cout, and must be asserted on every wake
       (section Wake)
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
``build/mag/sc_integrator.block`` of commit cf7540d.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - port
     - x in um
     -
     - port
     - x in um
   * - ``vss``
     - 70.165
     -
     - ``vdd``
     - 55.73
   * - ``pd``
     - 52.785
     -
     - ``ibias``
     - 86.21
   * - ``rst``
     - 78.535
     -
     - ``out``
     - 79.335
   * - ``phi2``
     - 58.13
     -
     - ``vcm``
     - 80.135
   * - ``phi1``
     - 58.93
     -
     - ``vin``
     - 61.535

Layout
------

.. figure:: layouts/sc_integrator.png

   The integrator (``doc/layouts/sc_integrator.png``, rendered from
   ``build/gds/sc_integrator.gds`` of commit cf7540d by ``$PYTHON_EXE
   doc/layouts/render.py build/gds doc/layouts``). Metal2 is magenta, metal3
   cyan and metal4 olive.

The block is 97.82 um by 142.71 um, 13958.7 um2 by signoff's area figure
(13736.1 um2 before the kick's latches and diode were added).
It is placed by ``anilay::place_rows`` in four rows from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - row
     - cells, from the left
   * - 0
     - the signed-off ``ota`` cell, placed as written by its own layout
       script (``anilay::block``), and the 21 nfets of the clock gates and
       of the kick's latches, NAND gate and inverter in one ring
       (``sc_integrator_gn_0``)
   * - 1
     - the eight pfets of the clock gates in one ring
       (``sc_integrator_gp_0``) and the 13 pfets of the kick's latches, NAND
       gate and inverter in a second (``sc_integrator_kp_0``), 1.6 um right
       of the OTA
   * - 2
     - ``kick_diode`` and ``kick_switch`` in one ring
       (``sc_integrator_kd_0``) over the OTA, 1 um left of the seven
       switches, each a ``tgate`` cell of its own: reset, S4, S2, S3, S1, CS
       switch and park, and the kick pfet in its own ring
       (``sc_integrator_kp_1``)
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
reports 762.0 fF for the block. With the kick's latches and diode
(``signoff run`` of commit cf7540d) ``vg`` carries 84.2 fF, with the same
clock couplings and 0.10 fF from kickp, which moves only on a wake, ``out``
carries 125.4 fF, and PEX reports 939 fF, of which the trunks of the
kick's nets are the new part.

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

``make check-rings`` passes on ``build/gds/sc_integrator.gds``: 129
transistors in rings and 12 MiM units against the schematic's 129 and 12, with
5 dummies shorted to a rail not counted (commit cf7540d).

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
with the reference current included. From 7.99 us it holds ``rst`` high for
five whole periods with ``vin`` at ``vcm`` + 1.0 V, and prints ``supply_ua``
a second time, the mean over the last four of them; the row judges both.
``vin`` then returns to ``vcm``. At 15 us ``pd`` rises and the reference is
turned off with it, while ``rst`` stays low and the clocks keep running.
``disabled_na`` is the mean supply current over five periods from 25 us.

Wake
----

The block wakes through a kick on the bias line. A long pfet (``kick``,
0.5/3 um) from ``vdd`` to ``ibias`` conducts while its gate, kickn =
NAND(c2, ``rst``, spentb), is low, and sources 7 uA to 21 uA into the line
(13 uA at tt, table below), so the line and the OTA's bias diode charge in
tens of nanoseconds instead of the 500 ns to 800 ns that the reference alone
needs. While the kick conducts, its complement kickp closes ``kick_switch``,
which joins ``kick_diode``, four 2.5/2 um fingers or five times the OTA's
2/2 um bias diode, to the line. The kick then ends with the line near the
voltage that the reference alone holds, where it would otherwise end near
the voltage of 8 uA to 22 uA in the bias diode and take longer than the
following ``phi1`` to come down with 1 pF on the line. Two latches let it
fire in the first ``phi2`` after ``pd`` falls only. The first, seen =
NOR(``pd``, seenb) with seenb = NOR(c2, seen), is held clear by ``pd`` and
set by the first c2 after ``pd`` falls. The second, spent = NOR(``pd``,
spentb) with spentb = NOT(c1 AND seen OR spent), is held clear by ``pd``,
set by the c1 after that c2, and stays set until ``pd`` rises. A reset held
for more periods, or asserted later, leaves the kick off, and the block
draws its integrating supply current (section Figures after extraction).
Without ``rst`` in that first ``phi2`` the kick does not fire. When the
supply rises with ``pd`` low, the latches may come up in either state, so
the kick fires in the first ``phi2`` at most. When ``phi2`` falls the kick
ends and the line settles on the reference through the following ``phi1``.
The park switch holds ``out`` at ``vcm`` through power-down, so the OTA
wakes inside its linear range.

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

Every wake must follow this sequence with ``rst`` asserted. The charge on
Cout is not kept through power-down, because ``vg`` floats and leaks, so a
wake without a reset can leave ``out`` outside its range.

``rst`` must be asserted for whole clock periods, a ``phi2`` and the
``phi1`` after it, so that on a wake the line has a whole ``phi1`` to settle
after the kick before a transfer.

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
study/wake/cases.tcl RUNDIR -netlist NETLIST -corners "tt ss_cold ss_hot
ff_hot ff_cold" -jobs 5`` on the extracted integrator of commit cf7540d
(2026-12-26), 70 runs, which varies the wake bench and prints the table that
``study/wake/results.md`` keeps. Both the woken and the always-on instance
are extracted.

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
     - 12.69
     - 1.48
     - never
     - 76.0
     - never
     - 700
     - 1
   * - ss_cold
     - 10.40
     - 1.48
     - never
     - 82.5
     - never
     - 700
     - 1
   * - ss_hot
     - 7.46
     - 1.48
     - never
     - 43.4
     - never
     - 600
     - 1
   * - ff_hot
     - 14.42
     - 1.48
     - never
     - 13.6
     - 1.48
     - 600
     - 1
   * - ff_cold
     - 21.34
     - 1.48
     - never
     - 73.1
     - 1.48
     - 700
     - 1

The kick current is read in ``study/wake/kick.sp`` 1.9 us after ``pd``
falls with ``rst`` and ``phi2`` held high and the reference on, when the
kick and the line have settled, with ``kick_diode`` joined to the line.
Released together with ``pd``, ``rst`` opens while the OTA is still off, and
the woken output stays 13.6 mV to 82.5 mV from the always-on output for the
rest of the run (design review R1). Without the kick pfet, ``kick_diode``
is still joined to the line through the first ``phi2`` and sinks the
reference current there, and tt and the ss corners never settle. The delay
was raised in steps of 100 ns with 0.5 pF on the line, and the line
capacitance in steps of 0.5, 1, 2 and 4 pF with a delay of 200 ns. The
block therefore accepts a reference that starts up to 600 ns after ``pd``
falls with 0.5 pF on the line, or up to 1 pF of line capacitance with a
start-up delay of 200 ns, at every CI corner. The closest is 600 ns at
ss_hot, where the woken output stays up to 0.087 mV from the always-on
output against a band of about 0.098 mV.

Figures after extraction
------------------------

The figures come from ``signoff run signoff/sc_integrator.toml -j 3`` in a
clone of commit cf7540d (2026-12-26), whose verdict is ``SIGNOFF PASS``.
They are read from ``build/signoff/sc_integrator/spec/values.csv``. Every
bench ran on the extracted netlist of the whole integrator
(``build/signoff/sc_integrator/netlists/sc_integrator.spice``, devices and
wiring capacitance, no wire resistance). DRC, LVS (107 devices and 10
ports) and PEX (939 fF) pass for ``sc_integrator``. The power bench's
second ``supply_ua``, with ``rst`` held high, lies within 0.04 uA of the
first at every corner.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 16 16

   * - corner
     - ``settling_ns``
     - ``supply_ua``, integrating and ``rst`` held
     - ``disabled_na``
     - ``wake_us``
   * - tt
     - 228.3
     - 21.53, 21.56
     - 0.616
     - 1.48
   * - ss_cold
     - 268.4
     - 16.89, 16.93
     - 0.518
     - 1.48
   * - ss_hot
     - 359.2
     - 17.32, 17.35
     - 1.311
     - 1.48
   * - ff_hot
     - 222.4
     - 26.29, 26.33
     - 1.879
     - 1.48
   * - ff_cold
     - 154.1
     - 25.87, 25.90
     - 0.519
     - 1.48
   * - limit
     - 400
     - 50
     - 50
     - 2

Every row is met at every corner. The worst settling, 359.2 ns at ss_hot,
leaves 10% of the row and misses the design target of 250 ns to 330 ns at the
worst corner by 29 ns (design review R13). Extraction
slows every corner by 7% to 13% against the schematic. Most of that comes
from the parasitics inside the array and the OTA, which the schematic
leaves out: 84.2 fF on ``vg`` lowers the feedback factor Cout/(Cout + Cin +
Ce) by about 3%, and 125.4 fF on ``out`` adds to the load of the transfer
phase. The supply current changes by -0.33 uA (ss_cold) to +1.76 uA
(ff_cold), and the disabled current rises to 1.88 nA at ff_hot. The extracted devices carry their
drawn junction areas and perimeters, which the schematic leaves out, and the
disabled current is made of junction and sub-threshold leakage.

.. figure:: plots/settling_ss_hot.png

   The worst transfer at ss_hot on the extracted integrator, from the step
   bench's run in the ``signoff run`` of commit cf7540d, drawn by ``$PYTHON_EXE
   doc/plots/plots.py build/signoff/sc_integrator/spec doc/plots`` (needs
   matplotlib). The output first moves the wrong way as the sampling load and
   Cin share their charge, slews, and is within 0.1% of its step at 359.2 ns.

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
``make``, extracts it and runs the step bench. In the run of commit cf7540d
the fault was caught by ``spec:settling``:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - corner
     - ``settling_ns`` with b/2
     - as built
   * - tt
     - 447.0
     - 228.3
   * - ss_cold
     - 466.5
     - 268.4
   * - ss_hot
     - 481 (9 of 12 transfers never settle)
     - 359.2
   * - ff_hot
     - 440.6
     - 222.4
   * - ff_cold
     - 337.2
     - 154.1

The fault misses the 400 ns row at every corner but ff_cold. A transfer
that has not settled within its window is reported as the phase length plus
1 ns, so 481 ns at ss_hot is a bound, not a settling time.

Figures on the schematic
------------------------

The figures come from ``signoff sim signoff/sc_integrator.toml
integrator_step integrator_power integrator_wake --schematic -j 3`` on commit
cf7540d (2026-12-26). The OTA, switches and capacitors
are their schematics, without wiring.

.. list-table::
   :header-rows: 1
   :widths: 16 16 20 16 16

   * - corner
     - ``settling_ns``
     - ``supply_ua``, integrating and ``rst`` held
     - ``disabled_na``
     - ``wake_us``
   * - tt
     - 207.2
     - 20.94, 20.97
     - 0.323
     - 1.48
   * - ss_cold
     - 239.8
     - 17.22, 17.25
     - 0.281
     - 1.48
   * - ss_hot
     - 318.6
     - 17.32, 17.36
     - 0.446
     - 1.48
   * - ff_hot
     - 201.2
     - 24.90, 24.94
     - 1.005
     - 1.48
   * - ff_cold
     - 144.2
     - 24.11, 24.15
     - 0.296
     - 1.48

The rows are 400 ns, 50 uA, 50 nA and 2 us. The worst transfer is one of
the two from ``vcm`` ± 0.5 V to ``vcm`` ± 0.75 V with ``vin`` at the end of
its range on the same side, at 9.5 us at every corner. At ss_hot the
schematic leaves 20% of the settling row, of which extraction takes 10
points.

Three figures are held against a second calculation in
``tests/tcl/integrator_benches.test``. The worst transfer at tt is compared
with slewing at I0/CT over 0.65 (``vin`` - ``vcm``) followed by linear
settling with tau = CT/(beta gm1), where CT = CST + Cout (Cin + Ce)/(Cout +
Cin + Ce) and beta = Cout/(Cout + Cin + Ce), from gm1, I0 and the input
pair's gate capacitance at the operating point (53.8 uS, 9.77 uA and 115 fF).
That gives 202.7 ns against 207.2 ns. The disabled current at ff_hot,
1.00 nA, is compared with the sum of the drain currents of the 25 blocking
devices at the operating point with the clocks stopped (0.88 nA). Of that
sum the OTA's tail takes 0.28 nA, the six inverter nfets of the switches
0.05 nA each and the three latch nfets that hold a high output 0.07 nA
each. The wake figure at tt is compared with a count of phases from ``pd``
falling to the end of the first transfer, three half periods less one
non-overlap gap (1.48 us), within one phase.
