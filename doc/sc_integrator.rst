Switched-capacitor integrator
=============================

The integrator is the parasitic-insensitive circuit of section 2 (figure 3)
of *The CMOS amplifier in switched-capacitor circuits*, built around the
load-compensated OTA of ``doc/ota.rst``. Its schematic is
``blocks/sc_integrator/sc_integrator.spice``, made of the cells ``ota``,
``tgate`` and ``caparray`` and of drawn clock-gating devices whose sizes are
kept in ``blocks/sc_integrator/params.tcl``. The layout is not drawn yet, so
every figure below is a schematic figure.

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
     - the two nfets of each NOR gate
   * - ``gate_p``
     - 2/1
     - the two series pfets of each NOR gate

While ``pd`` is high the OTA's own power-down path opens the bias line and
pulls its mirror gates off (``doc/ota.rst``), the park switch holds ``out`` at
``vcm``, and S1 to S4 and the CS switch are open. ``rst`` still acts, so a
reset held through power-down keeps Cout discharged. Every path from ``vdd``
to ``vss`` then holds one device with no gate drive: the OTA's tail and
mirror devices, the top pfet of each NOR gate, the inverter nfet of every
switch whose control is low and the inverter pfet of the park switch.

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
     - 1 uA reference current, sunk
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

Figures on the schematic
------------------------

The figures come from ``signoff run signoff/sc_integrator.toml`` on commit
053b42e (2026-12-25), which simulates the schematic because the cell has no
layout. The OTA, switches and capacitors are their schematics, without
wiring.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 20

   * - corner
     - ``settling_ns``
     - ``supply_ua``
     - ``disabled_na``
   * - tt
     - 212.4
     - 20.86
     - 0.082
   * - ss_cold
     - 243.4
     - 17.15
     - 0.006
   * - ss_hot
     - 324.8
     - 17.25
     - 0.227
   * - ff_hot
     - 205.5
     - 24.80
     - 0.592
   * - ff_cold
     - 147.0
     - 24.01
     - 0.013

The rows are 400 ns, 50 uA and 50 nA. The worst transfer is the ninth at
every corner, from ``vcm`` + 0.5 V to ``vcm`` + 0.75 V with ``vin`` at
``vcm`` + 1.0 V. At ss_hot the schematic leaves 19% of the settling row,
which the wiring of the layout will take part of. The design target of
250 ns to 330 ns at the worst corner applies after extraction.

Two figures are held against a second calculation in
``tests/tcl/integrator_benches.test``. The worst transfer at tt is compared
with slewing at I0/CT over 0.65 (``vin`` - ``vcm``) followed by linear
settling with tau = CT/(beta gm1), where CT = CST + Cout (Cin + Ce)/(Cout +
Cin + Ce) and beta = Cout/(Cout + Cin + Ce), from gm1, I0 and the input
pair's gate capacitance at the operating point (53.8 uS, 9.77 uA and 115 fF).
That gives 202.6 ns against 212.4 ns. The disabled current at ff_hot is
compared with the sum of the drain currents of the 17 blocking devices at
the operating point with the clocks stopped, 0.603 nA against 0.592 nA. Of
that sum the OTA's tail takes 0.28 nA and the six inverter nfets of the
switches 0.05 nA each.
