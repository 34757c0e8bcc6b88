Switched-capacitor integrator
=============================

The integrator is the parasitic-insensitive circuit of section 2 (figure 3)
of *The CMOS amplifier in switched-capacitor circuits*, built around the
load-compensated OTA of ``doc/ota.rst``. Its schematic is
``blocks/sc_integrator/sc_integrator.spice``, made of the cells ``ota``,
``tgate`` and ``caparray`` and of drawn clock-gating and wake devices whose
sizes are kept in ``blocks/sc_integrator/params.tcl``. The layout is not drawn
yet, so every figure below is a schematic figure.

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
as 1 mV). If no transfer qualifies, the figure is the run's last transfer
end plus one period, with ``wake_unmatched`` set.

The listed cases below do not gate. They were run by ``tclsh
study/wake/cases.tcl RUNDIR -jobs 6`` on the schematic of commit f8bb3b4
(2026-12-25), which varies the wake bench and prints the table that
``study/wake/results.md`` keeps.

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
     - 74.1
     - 1.48
     - 700
     - 2
   * - ss_cold
     - 9.93
     - 1.48
     - never
     - 79.9
     - never
     - 700
     - 2
   * - ss_hot
     - 7.15
     - 1.48
     - never
     - 77.4
     - never
     - 600
     - 1
   * - ff_hot
     - 13.83
     - 1.48
     - never
     - 70.3
     - 1.48
     - 700
     - 2
   * - ff_cold
     - 20.83
     - 1.48
     - never
     - 70.6
     - 1.48
     - 700
     - 4

The kick current is read at the operating point with ``rst`` and ``phi2``
high and the reference on. Released together with ``pd``, ``rst`` opens
while the OTA is still off, and the woken output stays 70 mV to 80 mV from
the always-on output for the rest of the run (design review R1). Without the
kick the ss corners never settle, because the bias is not back when ``rst``
opens. The delay was raised in steps of 100 ns with 0.5 pF on the line, and
the line capacitance in steps of 0.5, 1, 2 and 4 pF with a delay of 200 ns.
The block therefore accepts a reference that starts up to 600 ns after
``pd`` falls with 0.5 pF on the line, or up to 1 pF of line capacitance with
a start-up delay of 200 ns, at every CI corner.

Figures on the schematic
------------------------

The figures come from ``signoff run signoff/sc_integrator.toml`` on commit
f8bb3b4 (2026-12-25), which simulates the schematic because the cell has no
layout. The OTA, switches and capacitors are their schematics, without
wiring.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 16 16

   * - corner
     - ``settling_ns``
     - ``supply_ua``
     - ``disabled_na``
     - ``wake_us``
   * - tt
     - 210.3
     - 20.89
     - 0.090
     - 1.48
   * - ss_cold
     - 242.2
     - 17.17
     - 0.011
     - 1.48
   * - ss_hot
     - 322.4
     - 17.27
     - 0.236
     - 1.48
   * - ff_hot
     - 204.8
     - 24.84
     - 0.634
     - 1.48
   * - ff_cold
     - 147.2
     - 24.05
     - 0.023
     - 1.48

The rows are 400 ns, 50 uA, 50 nA and 2 us. The worst transfer is one of
the two from ``vcm`` ± 0.5 V to ``vcm`` ± 0.75 V with ``vin`` at the end of
its range on the same side, at 3.5 us (tt and the ff corners) or 9.5 us (the
ss corners). At ss_hot the schematic leaves 19% of the settling row, which
the wiring of the layout will take part of. The design target of 250 ns to
330 ns at the worst corner applies after extraction.

Three figures are held against a second calculation in
``tests/tcl/integrator_benches.test``. The worst transfer at tt is compared
with slewing at I0/CT over 0.65 (``vin`` - ``vcm``) followed by linear
settling with tau = CT/(beta gm1), where CT = CST + Cout (Cin + Ce)/(Cout +
Cin + Ce) and beta = Cout/(Cout + Cin + Ce), from gm1, I0 and the input
pair's gate capacitance at the operating point (53.8 uS, 9.77 uA and 115 fF).
That gives 202.6 ns against 210.3 ns. The disabled current at ff_hot is
compared with the sum of the drain currents of the 18 blocking devices at the
operating point with the clocks stopped (about 0.60 nA). Of that sum the
OTA's tail takes 0.28 nA and the six inverter nfets of the switches 0.05 nA
each. The wake figure at tt is compared with a count of phases from ``pd``
falling to the end of the first transfer, three half periods less one
non-overlap gap (1.48 us), within one phase.
