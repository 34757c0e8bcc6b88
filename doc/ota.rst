OTA
===

The OTA is the load-compensated current-output amplifier of *The CMOS
amplifier in switched-capacitor circuits*, section 6.3.1. An nfet input pair
(M1a, M1b) on an nfet tail carries I0. M1a drives the diode-connected pfet M2a,
which M3a mirrors 1:b into ``out``. M1b drives the diode M2b, which M3b
mirrors 1:b into the nfet mirror M4 (diode) and M5 (output, 1:1), so M5 sinks
the second half of the signal current from ``out``. With b = 1 the output
current is gm1 times the differential input, and ``out`` is the only
high-impedance node, so the 0.5 pF load sets the dominant pole. The
schematic is ``blocks/ota/ota.spice`` and its sizes are kept in
``blocks/ota/params.tcl``, from which the layout is drawn.

Only ``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5``
are used. The instance parameter ``w`` is the total width of all fingers, as
the kit's BSIM4 models take it, so every instance is written as
``w={GROUP_w*GROUP_nf} l={GROUP_l} nf={GROUP_nf}``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - port
     - direction
     - function
   * - ``vdd``, ``vss``
     - supply
     - 3.0 V to 3.6 V, ground
   * - ``inp``
     - input
     - non-inverting input (gate of M1a)
   * - ``inn``
     - input
     - inverting input (gate of M1b)
   * - ``out``
     - output
     - current output, compensated by its load
   * - ``ibias``
     - input
     - reference current of 1 uA, sunk by the block
   * - ``pd``
     - input
     - power-down, active high

Devices
-------

Widths are per finger. Each group is one entry of ``params.tcl`` and one
``.param`` line of the schematic. ``tclsh blocks/check_params.tcl blocks/ota``
fails on any difference between the two, and ``make`` runs it before the
layout is drawn.

.. list-table::
   :header-rows: 1
   :widths: 14 22 8 10 8 8 30

   * - group
     - instances
     - kind
     - W (um)
     - L (um)
     - nf
     - function
   * - bias
     - XMbias
     - nfet
     - 2
     - 2
     - 1
     - diode on the bias line ``nbias``
   * - tail
     - XMtail
     - nfet
     - 2
     - 2
     - 8
     - tail, I0 = 8 times ``ibias``
   * - pair
     - XM1a, XM1b
     - nfet
     - 3.5
     - 3
     - 4
     - input pair, 14/3 um per side
   * - pmirror
     - XM2a, XM2b
     - pfet
     - 1.25
     - 2.4
     - 2
     - diodes on ``pa`` and ``pb``
   * - pout
     - XM3a, XM3b
     - pfet
     - 1.25
     - 2.4
     - 2
     - mirror outputs, b = pout nf / pmirror nf = 1
   * - nmirror
     - XM4, XM5
     - nfet
     - 0.75
     - 3
     - 2
     - diode on ``nm`` and the output sink
   * - sw_bias
     - XMsw
     - nfet
     - 1
     - 1
     - 1
     - series switch from ``ibias`` to ``nbias``, gate ``pdb``
   * - pull_bias
     - XMpb
     - nfet
     - 0.5
     - 1
     - 1
     - pulls ``nbias`` to ``vss``, gate ``pd``
   * - pull_p
     - XMppa, XMppb
     - pfet
     - 0.5
     - 1
     - 1
     - pull ``pa`` and ``pb`` to ``vdd``, gate ``pdb``
   * - pull_n
     - XMpn
     - nfet
     - 0.5
     - 1
     - 1
     - pulls ``nm`` to ``vss``, gate ``pd``
   * - inv_n, inv_p
     - XMin, XMip
     - nfet, pfet
     - 1, 2
     - 1
     - 1
     - inverter that makes ``pdb``

The inner nets are ``nbias``, ``tail``, ``pa`` (gates of M2a and M3a), ``pb``
(gates of M2b and M3b), ``nm`` (gates of M4 and M5) and ``pdb``. The fault
b/2 draws ``pout`` with one finger.

Bias and power-down
-------------------

The reference current enters at ``ibias`` and flows through the series
switch into the bias diode. Only the tail shares the bias line. M4 is a diode
on its own node, driven by M3b. The tail is eight fingers of the bias
diode's size, so I0 is 7.8 uA at tt with 1 uA at ``ibias`` (the tail sits at
a lower drain voltage than the diode). An even tail count keeps the bias
mirror in common centroid with a single reference finger.

When ``pd`` is high, the series switch opens and ``nbias`` is pulled to
``vss``, both pfet mirror gates are pulled to ``vdd`` and ``nm`` is pulled
to ``vss``. Every path from ``vdd`` to ``vss`` then holds a device with zero
gate drive, and every such blocking device has L of 1 um or more.

Layout
------

``blocks/ota/layout.tcl`` draws the OTA from the library's generators only.
Each transistor group is its own cell inside its own guard ring: the
power-down nfets (two rows, one per device size), the bias mirror, the nfet
mirror, the input pair (cross-coupled in two rows), the two pfet mirrors and
the power-down pfets (two rows). The cells are stacked with their rings
right-aligned, nfet rings abutting, the pfet rings overlapping so that their
taps merge, and 0.5 um between the last nfet ring and the first nwell. Every
bus leaves its cell on metal2 towards a channel on the right, where each net
has one metal3 trunk. The mirror nodes take the trunks nearest the cells,
with ``out`` between ``pa`` and ``pb``. The ports ``inp``, ``inn``, ``out``,
``ibias`` and ``pd`` are labelled at the top of their trunks, and ``vss`` and
``vdd`` on the rings.

The extracted wiring capacitance of each net, summed over the coupling
capacitors of ``build/signoff/sc_integrator/netlists/ota.spice`` from
``signoff run signoff/sc_integrator.toml``, is:

.. list-table::
   :header-rows: 1

   * - net
     - ``pa``
     - ``pb``
     - ``nm``
     - ``out``
     - ``tail``
     - ``inp``
     - ``inn``
   * - wiring (fF)
     - 23.9
     - 24.4
     - 20.4
     - 14.0
     - 21.6
     - 16.7
     - 16.9

Performance after extraction
----------------------------

The figures below come from ``signoff run signoff/sc_integrator.toml`` on
the extracted layout (``build/signoff/sc_integrator/spec/values.csv`` and the
run logs of ``ota_ac``). The offset is judged at tt over 40 fixed-seed
mismatch samples. ``signoff`` reports mean - 3 sigma and mean + 3 sigma and
judges the upper value against the row's maximum.

.. list-table::
   :header-rows: 1

   * - corner
     - dc_gain_db
     - phase_margin_deg
     - unity_gain_mhz
   * - tt
     - 51.23
     - 60.02
     - 15.11
   * - ss_cold
     - 53.64
     - 59.59
     - 15.58
   * - ss_hot
     - 49.25
     - 62.94
     - 10.02
   * - ff_hot
     - 48.35
     - 60.95
     - 13.77
   * - ff_cold
     - 52.63
     - 57.93
     - 21.47

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
   * - dc_gain
     - at least 40 dB
     - 48.35 dB (ff_hot)
   * - phase_margin
     - at least 55 deg
     - 57.93 deg (ff_cold)
   * - offset
     - at most 15 mV
     - 13.25 mV (mean + 3 sigma at tt, the mean - 3 sigma value is -13.79 mV)

Sizing
------

Before layout
^^^^^^^^^^^^^

The first sizing (``before_layout`` in ``study/ota_sizing/chosen.tcl``) was
chosen on the schematic with 15 fF from each mirror node to ground, from a
grid of 480 candidates and a finer grid of 144 around its best rows
(``study/ota_sizing/grid.tcl`` and ``local.tcl``, tail at 6 fingers). It had
the pair at 16/2.5 um per side, the pfets at 1.25/2.7 um per finger and the
tail at 6 fingers. With 15 fF per node it met phase margin and offset at
every CI corner: 60.01 degrees at ff_cold and a 3-sigma offset of at most
10.13 mV over 40 samples (12.04 mV Pelgrom, ss_hot). The figures are in
``study/ota_sizing/results.md``.

After layout
^^^^^^^^^^^^

The drawn layout carries 24 fF on ``pa`` and ``pb`` and 20 fF on ``nm``,
not 15 fF. With the first sizing it gave 54.29 degrees at ff_cold after
extraction (``signoff sim signoff/sc_integrator.toml ota_ac --corner
ff_cold`` on the layout drawn with those sizes), below the 55-degree row.
The sizing was then rechosen
on the schematic with 25 fF per mirror node over the 72 candidates of
``study/ota_sizing/after_layout.tcl`` (section "Sizing after layout" of
``study/ota_sizing/results.md``). The chosen row has the highest least
phase margin of those that keep 46 dB of gain, 9 MHz of unity-gain
frequency at every corner and a Pelgrom offset of 13 mV or less.

With 15 fF per mirror node the chosen sizing gives (``tclsh
study/ota_sizing/sweep.tcl study/ota_sizing/chosen.tcl RUNDIR -samples 40
-only chosen``, and ``-samples 200`` for the last column):

.. list-table::
   :header-rows: 1

   * - corner
     - gain (dB)
     - gain at +1 V / -1 V (dB)
     - phase margin (deg)
     - unity gain (MHz)
     - Pelgrom 3 sigma (mV)
     - 3 sigma, 40 samples (mV)
     - 3 sigma, 200 samples (mV)
   * - tt
     - 51.23
     - 43.88 / 45.72
     - 64.93
     - 15.99
     - 11.88
     - 9.98
     - 12.46
   * - ss_cold
     - 52.56
     - 43.94 / 44.49
     - 64.33
     - 17.08
     - 11.61
     - 9.65
     - 12.06
   * - ss_hot
     - 48.12
     - 32.91 / 33.35
     - 67.41
     - 10.81
     - 12.91
     - 10.96
     - 13.70
   * - ff_hot
     - 49.24
     - 41.58 / 44.93
     - 65.85
     - 14.29
     - 12.33
     - 10.52
     - 13.14
   * - ff_cold
     - 53.50
     - 48.09 / 50.84
     - 63.16
     - 22.13
     - 11.31
     - 9.42
     - 11.74

With 25 fF per node its least phase margin is 58.87 degrees (ff_cold),
against 55.63 degrees for the first sizing. The offset is above the
12 mV design target at tt, ss_hot and ff_hot over 200 samples (13.70 mV at
most)
and stays under the 15 mV row. Gain at ±1 V from vcm falls to 32.91 dB at
ss_hot, which is not a row of the specification. The supply current of the
OTA, without the reference, is 15.78 uA at tt and 12.97 uA to 18.80 uA over
the corners.

Shape of the sizing
^^^^^^^^^^^^^^^^^^^

* The pfets are 2.4 um long. In the kit's pfet model the impact-ionisation
  parameter beta0 of the 2 um to 4 um bin falls steeply as L approaches
  2 um, and the substrate current of M3a then lowers the output resistance
  at 3.6 V. The review's sketch (pair 20/2 um, pfets 4/2 um per finger, nfet
  mirror 6/3 um) gives 40.46 dB at ff_hot and 57.43 degrees at ff_cold with
  15 fF per node.
* The pfet mirror's share of the offset grows with gm2/gm1, while the mirror
  pole needs a high gm2 over the node capacitance. Once the node holds about
  25 fF of wiring, a shorter pfet raises gm2 more than it adds gate
  capacitance, which moved the pfets from 2.7 um to 2.4 um.
* The pair is 14/3 um per side. Raising I0 raises gm1 nearly in proportion
  (weak inversion) but gm2 only as its square root (strong inversion), so at
  a fixed pair the phase margin falls as I0 rises. The longer pair moves gm1
  towards its strong-inversion value, so a larger I0 (8 fingers) keeps the
  unity-gain frequency at ss_hot above the first sizing's (10.81 MHz
  against 9.46 MHz) while the phase margin at ff_cold rises.
* The nfet mirror (0.75/3 um per finger) is small, because its node adds a
  pole in the M1b half of the signal path only, and its share of the offset
  stays under that of the pfet mirrors.

Tail current
------------

The tail ratio sets I0 as a whole number of bias fingers. The summary run
``tclsh study/ota_sizing/sweep.tcl study/ota_sizing/chosen.tcl RUNDIR
-samples 40 -table summary`` gives, with 15 fF per mirror node:

.. list-table::
   :header-rows: 1

   * - tail nf
     - least phase margin (deg, ff_cold)
     - most Pelgrom 3 sigma (mV, ss_hot)
     - most 3 sigma, 40 samples (mV, ss_hot)
     - least gain at ±1 V (dB, ss_hot)
     - unity gain (MHz)
   * - 4
     - 66.17
     - 15.47
     - 13.01
     - 40.32
     - 6.6 to 14.1
   * - 6
     - 64.30
     - 13.83
     - 11.68
     - 36.94
     - 8.9 to 18.5
   * - 8
     - 63.16
     - 12.91
     - 10.96
     - 32.91
     - 10.8 to 22.1
   * - 10
     - 62.41
     - 12.34
     - 10.52
     - 28.71
     - 12.5 to 25.2

Each step of two fingers moves the least phase margin by 0.8 to 1.9 degrees
and the Pelgrom offset by 0.6 to 1.6 mV. The integrator's settling runs will set
the tail for least power.

Testbenches
-----------

``benches/ota_ac.sp`` places the OTA in unity-gain feedback with 0.5 pF at
``out``, ``inp`` at vdd/2, ``pd`` low and 1 uA times ``iref_scale`` sunk
into ``ibias``. A 100 MH inductor from ``out`` to ``inn`` closes the loop for
the operating point, and a 1 uF capacitor from ``inn`` to an ac source opens
it from 10 Hz up. The sweep runs from 10 Hz to 1 GHz at 50 points per
decade, and the return ratio ``-v(out)/v(inn)`` is handed to
``benches/measure/loop_gain.sp``. Larger elements (1 GH and 1 GF) left the
ac matrix ill-conditioned at the lowest points.

``benches/ota_offset.sp`` is a unity-gain follower at vdd/2 and prints
``offset_mv``, the output minus ``inp``, for one mismatch sample.

``benches/measure/loop_gain.sp`` is an ngspice script (first line
``*ng_script``) that reads the complex vector ``loop_gain`` of the current ac
plot. It prints ``dc_gain_db`` at the first frequency, the first fall
through 0 dB interpolated in log frequency as ``unity_gain_mhz``, and 180
degrees plus the unwrapped phase there as ``phase_margin_deg``. It prints an
error, no figure, and quits ngspice with status 1 when the plot holds no ac
sweep or no ``loop_gain``, when the loop gain is negative at the first
frequency, or when it does not fall through 0 dB within the sweep. A bench
reaches it with ``source $ROOT/benches/measure/loop_gain.sp``, because
``signoff`` replaces ``$ROOT`` in a deck with the project's root before the
run. The script is tested on ideal two-pole networks in
``tests/tcl/loop_gain.test``.
