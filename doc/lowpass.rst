Second-order switched-capacitor low-pass filter
===============================================

The filter ``lowpass`` is a loop of two parasitic-insensitive integrators
built from the library's cells: two instances of the OTA of
``doc/ota.rst``, the ``tgate`` cell for the signal-side switches, the
``tgate_vg`` cell for the virtual-ground-side switches, its own array of
0.25 pF MiM units (``lowpass_caps``) and drawn gate devices. It runs on the
integrator's clocks and has the integrator's ports. Its schematic is
``blocks/lowpass/lowpass.spice``, whose device and capacitor sizes are kept
in ``blocks/lowpass/params.tcl``. The specification is
``signoff/lowpass.limits.toml``, checked by
``signoff run signoff/lowpass.toml``. The layout is not drawn yet, so the
rows hold on the schematic only and stand in ``signoff/pending`` until the
filter is signed off after extraction. The figures below name the run that
made them.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - port
     - direction
     - function
   * - ``vdd``, ``vss``
     - supply
     - 3.3 V supply and ground
   * - ``vin``
     - input
     - signal, taken against ``vcm``
   * - ``vcm``
     - input
     - common-mode level, ``vdd``/2
   * - ``phi1``, ``phi2``
     - input
     - non-overlapping clocks of 1 MHz, high = closed, with a 20 ns gap
   * - ``rst``
     - input
     - closes switches across CA and CB while high
   * - ``pd``
     - input
     - powers the block down while high, with the clocks running
   * - ``ibias``
     - input
     - 2 uA sunk from ``vdd`` by the chip's reference, shared by both OTAs
   * - ``out``
     - output
     - valid from the end of ``phi1`` through ``phi2``

Circuit
-------

OTA1 integrates on CA and gives ``v1``. It transfers charge in ``phi2``. OTA2
integrates on CB and gives ``out``. It transfers charge in ``phi1``. Each OTA
settles alone in its own phase while the other holds. Voltages are taken
from ``vcm``.

.. list-table::
   :header-rows: 1
   :widths: 12 10 40 38

   * - capacitor
     - units
     - connection
     - effect per period
   * - C1
     - 2
     - left plate on ``vin`` and right plate on ``vg1`` in ``phi2``, both
       plates on ``vcm`` in ``phi1``
     - ``v1`` falls by (C1/CA) ``vin``
   * - C5
     - 2
     - samples ``out`` against ``vcm`` in ``phi1``, left plate to ``vcm``
       and right plate to ``vg1`` in ``phi2``
     - ``v1`` rises by (C5/CA) ``out``
   * - C4
     - 4
     - left plate on ``v1`` and right plate on ``vg2`` in ``phi1``, both
       plates on ``vcm`` in ``phi2``
     - ``out`` falls by (C4/CB) ``v1``
   * - C6
     - 4
     - across CB in ``phi1``, both plates on ``vcm`` in ``phi2``
     - damping
   * - CA, CB
     - 23, 19
     - OTA1 from ``vg1`` to ``v1``, OTA2 from ``vg2`` to ``out``, bottom
       plates on the outputs
     -
   * - CS1, CS2
     - 2, 2
     - bottom plates on ``v1`` and ``out``, top plates switched to ``vcm``
       while their OTA holds
     - permanent load of a current-output OTA, as CS of the integrator

C1 and C5 share their right plate ``r1``, and C4 and C6 share ``r2``. The
top plate of every switched capacitor is on the virtual-ground side. With
``v1`` after ``phi2`` of period n and ``out`` after ``phi1`` of period n:

::

    (CB + C6) out[n] = CB out[n-1] - C4 v1[n-1]
    CA v1[n] = CA v1[n-1] + C5 out[n] - C1 vin[n]

    H(z) = (C1 C4 / CA) z^-1 / ((CB + C6) - (2 CB + C6 - C4 C5 / CA) z^-1 + CB z^-2)

The gain at DC is C1/C5 = 1, non-inverting.

Capacitor units
---------------

The poles of H(z) lie at a radius of sqrt(CB/(CB + C6)). The step bench
gives each input level 80 periods and voids its run when the last ten
samples of a step move by more than 0.05% of the step. The units of the
plan (CA 11, CB 11, C1 1, C4 2, C5 1, C6 2) place the poles at a radius of
0.920, and the ideal response to a step still moves by 0.13% over its last
ten samples, so no run of that design could be judged. The units above
widen the damping (C6/CB of 0.21 against 0.18) at the same relation.
The ideal response then lies 0.10% below its final value around samples 70
to 80, at the bottom of its one undershoot, and its last ten samples move
by 0.025% of the step. A change of 2% in any one of CA, CB, C4 or C6 keeps
that figure below 0.047%. A search of whole units up to 75 in all, with C1
= C5 = 2 and f3db between 18.7 kHz and 21.3 kHz, found one set whose last
ten samples stay below 0.045% for any timing of the undershoot, and it
gives 26.6 dB at 100 kHz. The stopband margin was kept in place of that
settling margin.

The hand calculation ``tclsh study/lowpass/hand.tcl`` evaluates H(z) from
the units of ``blocks/lowpass/params.tcl`` on the unit circle. Its figures,
with those of the plan's units (``--params tests/cases/lowpass_hand/params.tcl``),
are:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - chosen units
     - plan's units
     - plan's units, C6 halved
   * - gain at DC
     - 1
     - 1
     - 1
   * - f3db
     - 19.584 kHz
     - 20.476 kHz
     - 28.484 kHz
   * - peaking
     - 0 dB
     - 0.030 dB
     - 3.768 dB
   * - gain at DC over the gain at 100 kHz
     - 27.262 dB
     - 27.979 dB
     - 27.378 dB
   * - largest ``v1`` over largest ``out``
     - 1.008
     - 1.054
     - 0.830

With the chosen units C6 halved (2 units) gives 3.09 dB of peaking by the
same relation. The array holds 58 units (14.5 pF) before its dummy units.
Finite OTA gain lowers the gain at DC by about (1 + C1/C5)(C6/C4)/A, which is
1.4% at 43 dB.

Switches and clock gating
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 36 16 34

   * - switch
     - connection
     - cell
     - closed while
   * - S1, S2
     - ``vin`` to C1's left plate, C1's left plate to ``vcm``
     - ``tgate``
     - s2, s1
   * - S3, S4
     - ``out`` to C5's left plate, C5's left plate to ``vcm``
     - ``tgate``
     - s1, s2
   * - S5, S6
     - ``r1`` to ``vcm``, ``r1`` to ``vg1``
     - ``tgate_vg``
     - c1, c2
   * - S7, S8
     - ``v1`` to C4's left plate, C4's left plate to ``vcm``
     - ``tgate``
     - s1, s2
   * - S9, S10
     - ``r2`` to ``vg2``, ``r2`` to ``vcm``
     - ``tgate_vg``
     - c1, c2
   * - S11, S12
     - C6's left plate to ``out``, C6's left plate to ``vcm``
     - ``tgate``
     - s1, s2
   * - reset
     - ``vg1`` to ``v1``, ``vg2`` to ``out``
     - ``tgate``
     - ``rst``
   * - park
     - ``out`` to ``vcm``
     - ``tgate``
     - ``pd``
   * - CS switches
     - CS1's top plate to ``vcm``, CS2's top plate to ``vcm``
     - ``tgate``
     - n2, n1

The clock gating is the integrator's (``doc/sc_integrator.rst``): nK =
NOR(``phiK``, ``pd``) is the clock's complement and drives the CS switch of
the OTA that holds, and cK = NOR(nK, ``pd``) drives the virtual-ground-side
switches. Both are low in power-down. The signal-side switches take sK =
NOT(NOR(cK, dK)), where dK is cK inverted twice, first by a slow inverter
(``delay_n``, ``delay_p``, L = 4 um) and then by a wide one (``load_n``,
``load_p``). sK rises with cK and falls after it, so the right plates of
C1, C5, C4 and C6 are floating before their left plates let go. The charge
that the signal-side switches release then cannot reach a virtual ground,
and the charge that the virtual-ground-side switches release does not
depend on the signal.

The study deck ``study/lowpass/edges.sp`` measures the edges at half the
supply (``signoff sim study/lowpass/study.toml edges --schematic`` on commit
1c85c21, 2026-12-26).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - figure, ns
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - sK falling after cK
     - 9.7
     - 10.0
     - 15.2
     - 10.0
     - 6.3
   * - falling sK to the other phase's rising cK
     - 10.4
     - 10.0
     - 4.8
     - 10.0
     - 13.7
   * - falling sK to the other phase's rising sK
     - 11.2
     - 10.9
     - 6.1
     - 10.9
     - 14.3

The virtual-ground-side switches sit between ``vcm`` and a node held near
it, so their released charge is fixed. ``tgate_vg`` is the ``tgate`` with
an nfet of 1/0.5 um and a pfet of 1.5/0.5 um, sized so that the charges of
its nfet and pfet cancel at ``vcm``. At DC the output offset is

::

    out = -(1 + C5/C1) e1 - q/C5 = -2 e1 - q/C5

where e1 is OTA1's offset (``vg1`` - ``vcm`` at rest) and q the charge that
the switches leave on ``vg1`` in a period, so every fC gives 2 mV at ``out``.
OTA2's offset only moves ``v1``. The study deck ``study/lowpass/rest.sp``
holds ``vin`` at ``vcm`` for 80 periods from reset and gives ``out`` and
``vg1``, from which q = C5 (``out`` + 2 e1). The table gives q in fC for
each size of the four virtual-ground-side switches, each from
``signoff sim study/lowpass/study.toml rest --schematic`` on a copy of the
schematic with that size (2026-12-26), without mismatch.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - nfet/pfet W in um (L 0.5 um)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
     - largest
   * - 2/4 (the ``tgate`` cell)
     - 0.86
     - -0.15
     - 0.69
     - 2.09
     - 1.54
     - 2.09
   * - 1/1
     - -0.22
     - -0.25
     - -0.16
     - 0.01
     - -0.13
     - 0.25
   * - 1/1.5 (``tgate_vg``)
     - -0.09
     - -0.22
     - -0.07
     - 0.23
     - 0.05
     - 0.23
   * - 1/2
     - 0.02
     - -0.19
     - 0.02
     - 0.41
     - 0.21
     - 0.41

With ``tgate_vg`` the output at rest lies at +1.97 mV at tt, +0.72 mV at
ss_cold, +2.05 mV at ss_hot, +4.21 mV at ff_hot and +2.40 mV at ff_cold,
of which 2 e1 gives 1.17 mV to 3.75 mV. With the ``tgate`` cell it lay at up
to +7.90 mV (ff_hot).

Bias, power-down and reset
--------------------------

``ibias`` feeds the bias diodes of both OTAs in parallel, so each gets the
integrator's 1 uA within the diodes' match. While ``pd`` is high both OTAs
are off, every clocked switch is open, the park switch holds ``out`` at
``vcm``, and the clocks move no charge from ``vdd``. ``rst`` closes
switches across CA and CB. OTA1 is the plain OTA cell, and the filter has
no kick on its bias line yet, so the wake row is not measured.

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - bench
     - run
   * - ``lowpass_step``
     - Both integrators are reset through the first period. ``vin`` rests at
       ``vcm`` for 30 periods while ``out`` moves from the reset's level to
       its own offset, then steps to ``vcm`` + 0.5 V for 80 periods and to
       ``vcm`` - 0.5 V for 80 periods. The next stage's 0.5 pF is reset in
       ``phi1`` and placed on ``out`` in ``phi2``.
   * - ``lowpass_power``
     - The integrator's power bench with 2 uA: enabled from 3 us to 8 us,
       disabled with the clocks running from 20 us to 25 us.

The measurement ``benches/measure/response.sp`` samples ``out`` and ``vin``
where ``phi1`` falls through 99% of its high level. For each step it gives
the gain at DC as the last output sample over its input, so an output
offset shows in it. The sampled impulse response is the difference of the
step response over the input step, and its discrete Fourier transform gives
f3db, the peaking up to half the clock and the gain at 100 kHz, all against
the sum of the impulse response. Each figure is printed once for each
step. The run is void when the last ten samples of a step span more than
0.05% of the output's move over the step. The transient uses the gear
method, because the trapezoidal rule left a ringing of up to 0.4 mV on
``out`` just before ``phi1`` falls. Its largest step is 5 ns between the
clock edges, whose corners are breakpoints.

Results on the schematic
------------------------

From ``signoff sim signoff/lowpass.toml lowpass_step --schematic`` and
``lowpass_power`` on commit 1c85c21 (2026-12-26). The first figure of each
pair is from the step up and the second from the step down.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 14

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - ff_cold
   * - gain at DC, V/V
     - 0.9983, 0.9894
     - 0.9965, 0.9928
     - 0.9971, 0.9875
     - 1.0016, 0.9835
     - 1.0001, 0.9896
   * - f3db, kHz
     - 19.49, 19.51
     - 19.50, 19.51
     - 19.27, 19.30
     - 19.46, 19.48
     - 19.52, 19.53
   * - peaking, dB
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - stopband, dB
     - 27.27, 27.28
     - 27.27, 27.27
     - 27.31, 27.32
     - 27.29, 27.28
     - 27.27, 27.27
   * - supply current, uA
     - 42.6
     - 34.9
     - 35.3
     - 50.7
     - 49.0
   * - disabled current, nA
     - 0.74
     - 0.67
     - 1.02
     - 2.13
     - 0.71

The two steps' gains differ by twice the output offset over 0.5 V. The
gain without the offset, from the output's move over the second step, is
0.9939 at tt against 1 by hand, which the OTAs' finite gain explains. f3db
lies 0.3% to 1.6% below the hand calculation.

Second simulation
-----------------

Tones at f3db and at 100 kHz on the schematic at tt agree with the step
bench within 0.011 dB. The command, the figures and the comparison are in
``study/lowpass/results.md``.
