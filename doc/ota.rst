OTA
===

The OTA is the load-compensated current-output amplifier of *The CMOS
amplifier in switched-capacitor circuits*, section 6.3.1. It is the amplifier
of the switched-capacitor integrator. The schematic is
``blocks/ota/ota.spice``, its sizes are kept in ``blocks/ota/params.tcl``,
and the layout is drawn from the same sizes by ``blocks/ota/layout.tcl``.

Design
------

An nfet input pair (M1a, M1b) on an nfet tail carries I0. M1a drives the
diode-connected pfet M2a, which M3a mirrors into ``out``. M1b drives the diode
M2b, which M3b mirrors into the nfet mirror M4 (diode) and M5 (output, 1:1),
so M5 sinks the other half of the signal current from ``out``. Both pfet
mirrors have the ratio b, so the output current is b gm1 times the
differential input.

The mirror ratio b is the finger count of the output group ``pout`` over that
of the diode group ``pmirror``. It is 1, drawn as two fingers to two. The
mirror pole falls as b(1+b) grows while the pfet mirror's share of the offset
grows by the same factor, so b = 2 could not meet phase margin and offset
together (design review R3). With two fingers per side, the b/2 fault
(``tests/faults/mirror_half_ratio.patch``) draws ``pout`` with one finger. The
mirror generator draws that ratio as three one-finger islands, so the patch
also shifts the layout's rows and adds dummies on ``pa`` and ``pb`` to the
schematic. The integrator's settling is then missed at every corner but
ff_cold (``doc/sc_integrator.rst``).

``out`` is the only high-impedance node, so the load capacitance sets the
dominant pole and compensates the amplifier. No compensation capacitor is
drawn. The non-dominant poles are at the mirror nodes ``pa`` and ``pb`` and,
in the M1b half only, at ``nm``. Their capacitance is the gate capacitance of
the mirror plus the wiring, which is why the layout keeps these nodes short.
The relations of the reference paper that the sizing uses are:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - figure
     - relation
   * - DC gain
     - A0 = gm1 gm3 rout / gm2, with rout = ro3 ∥ ro5
   * - unity-gain frequency
     - wT = b gm1 / Cout
   * - mirror pole
     - wp2 = gm2 / C1, with C1 = CGD1 + CDB1 + CDB2 + CGS2 + CGS3 plus wiring
   * - slew rate into the load
     - SR = b I0 / Cout

M3b drives the diode M4, whose node ``nm`` sits one gate-source voltage above
``vss``, while M3a drives ``out`` at ``vcm``. M3b therefore works at a larger
source-drain voltage than M3a, and the input offset has a negative mean, which
grows at the hot and fast corners.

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
     - w (um)
     - l (um)
     - nf
     - role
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
     - 10
     - tail, I0 of ten bias fingers
   * - pair
     - XM1a, XM1b
     - nfet
     - 3.5
     - 4
     - 4
     - input pair, 14/4 um per side
   * - pmirror
     - XM2a, XM2b
     - pfet
     - 1.85
     - 3
     - 2
     - diodes on ``pa`` and ``pb``
   * - pout
     - XM3a, XM3b
     - pfet
     - 1.85
     - 3
     - 2
     - mirror outputs, b = pout nf / pmirror nf = 1
   * - nmirror
     - XM4, XM5
     - nfet
     - 0.6
     - 3.75
     - 4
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
(gates of M2b and M3b), ``nm`` (gates of M4 and M5) and ``pdb``. How these
sizes were reached is recorded in ``study/ota_sizing/results.md``.

The schematic also lists the layout's dummies that do not have every
terminal on a rail, each with its gate on the rail and both channel ends on
the net of the strip it shares, so that LVS matches them and the schematic
testbenches see their capacitance. The dummies at the ends of
``ota_nmirror`` sit on ``vss`` strips at both ends, because each device has
four fingers, and are not listed:

.. list-table::
   :header-rows: 1
   :widths: 14 18 12 56

   * - instance
     - size group
     - nf
     - net and cell
   * - XMdt
     - pair
     - 4
     - ``tail``, two at the ends of each row of ``ota_pair``
   * - XMdl
     - tail
     - 2
     - ``tail``, at the end of each output island of ``ota_tail`` that is a ``tail`` strip
   * - XMdb
     - bias
     - 1
     - ``nbias``, beside the reference finger of ``ota_tail``
   * - XMda
     - pmirror
     - 2
     - ``out``, at the ends of ``ota_pmirror_a``
   * - XMdm
     - pmirror
     - 2
     - ``nm``, at the ends of ``ota_pmirror_b``

Bias and power-down
-------------------

The reference current enters at ``ibias`` and flows through the series
switch XMsw into the bias diode. Only the tail shares the bias line. M4 is a
diode on its own node, driven by M3b. The tail is ten fingers of the bias
diode's size, and I0 comes out slightly below ten times ``ibias`` because
the tail sits at a lower drain voltage than the diode. An even tail count
keeps the bias mirror in common centroid around a single reference finger.
With five fingers on each side of the reference, each output island ends on
a ``tail`` strip at one end, where its dummy sits (XMdl).

When ``pd`` is high, XMsw opens and XMpb pulls ``nbias`` to ``vss``, XMppa
and XMppb pull both pfet mirror gates to ``vdd``, and XMpn pulls ``nm`` to
``vss``. Every path from ``vdd`` to ``vss`` then holds a device with zero
gate drive. Every such blocking device has L of 1 um or more, because the
off current of a g5v0d10v5 device at L = 0.5 um is too high for the
disabled-current row at ff and 125 C.

The park switch that holds ``out`` at ``vcm`` in power-down, the gating of
``phi1`` and ``phi2`` and the kick that charges the bias line on wake belong
to the integrator (``doc/sc_integrator.rst``) and are not part of this cell.

Layout
------

``blocks/ota/layout.tcl`` holds only the OTA's own choices: which groups go
into which cell, the rows and their order, the trunks and which nets are
ports. Every shape is drawn by the procedures of the ``anilay`` package,
which ``doc/anilay.rst`` describes. The script refuses to draw a mirror whose
two groups differ in kind, w or l, and it draws each mirror ratio as the
ratio of the groups' finger counts. Every cell is drawn with ``-bus_ends
vias``, so each bus ends at its last via and runs on only as far as the trunk
that taps it.

.. figure:: layouts/ota.png

   The OTA drawn in rows (``doc/layouts/ota.png``, rendered from
   ``build/gds/ota.gds`` of commit a19990a by ``$PYTHON_EXE
   doc/layouts/render.py build/gds doc/layouts``). Metal2 is magenta, metal3
   cyan and metal4 olive.

Each transistor group is its own cell inside its own guard ring, and the
cells are placed by ``place_rows`` in five rows, from the bottom:

.. list-table::
   :header-rows: 1
   :widths: 10 40 50

   * - row
     - cells
     - devices
   * - 0
     - ``ota_tail``
     - XMbias as the reference on an island of its own, with an island of
       five XMtail fingers on each side
   * - 1
     - ``ota_pair``, ``ota_sw_0``, ``ota_pb_0``, ``ota_in_0``
     - XM1a and XM1b cross-coupled as ``A A B B`` below ``B B A A``, then
       XMsw, XMpb and XMin, one to a cell
   * - 2
     - ``ota_ppb_0``, ``ota_pn_0``, ``ota_ppa_0``, from 14.3 um
     - XMppb, XMpn and XMppa
   * - 3
     - ``ota_pmirror_b``, ``ota_pmirror_a``
     - XM2b with XM3b to ``nm``, and XM2a with XM3a to ``out``
   * - 4
     - ``ota_nmirror``, ``ota_pup_0``
     - XM4 and XM5, four fingers each, then XMip

The pull of each mirror node sits in row 2 under the pfet mirror of its node
and over the pair, and the nfet mirror sits over both pfet mirrors, across
the boundary between them. Each of ``pa``, ``pb``, ``nm``, ``out`` and
``tail`` is then one trunk over all of its cells: ``pa`` over the pair,
XMppa and M2a, ``pb`` over the pair, XMppb and M2b, ``nm`` over XMpn, M2b and
the nfet mirror, ``out`` over M3a and M5, and ``tail`` over the tail and the
pair. The nfet cells of rows 0 and 1 abut ring on ring, and so do the two
pfet mirrors. Row 2 mixes both kinds, so rows 2 and 3 keep the 0.5 um well
gap, and the nwells of XMppa and XMppb are joined to the mirrors' nwell
above them, as is that of XMip to the nwell below it.

``nbias``, ``pd``, ``pdb``, ``vdd`` and ``vss`` reach cells of one row or
cells that no single x lies over, so they take one trunk for each group of
cells that one x reaches. The trunks of one net join through a bus they both
tap or on a metal4 strap over the cells. Every port is a pin on the top
edge, so that a block above the OTA can meet it with a trunk
(``anilay::block``): ``inp``, ``inn``, ``out`` and ``ibias`` are labelled on
metal3 at the top of their trunks, and the first listed trunk of ``pd``,
``vdd`` and ``vss`` (those over XMip, over XMip and M3a, and over the tail
and the nfet mirror) runs on to the top edge with its label. ``vss`` and
``vdd`` are also labelled on metal1 at the lower-left corner of the lowest
nfet ring and the lowest pfet ring.

The bounding box is 47.85 um by 48.89 um, 2338.9 um2 by signoff's area
figure, against 61.82 um by 82.93 um (5126.0 um2) in one column with the
trunks in a channel beside it (``doc/gallery.rst``). ``make`` runs the script
in Magic and writes the cells to ``build/mag`` and the layout to
``build/gds/ota.gds``.

Figures by run
--------------

Testbenches
^^^^^^^^^^^

``benches/ota_ac.sp`` places the OTA in unity-gain feedback with 0.5 pF at
``out``, ``inp`` at ``vcm`` (vdd/2), ``pd`` low and 1 uA times the corner
parameter ``iref_scale`` sunk into ``ibias``. The source ``Vshift`` in the
feedback path holds ``out`` at ``vcm`` plus the bench parameter
``out_shift`` (0 unless set) while both inputs sit at ``vcm``. A 100 MH
inductor closes the loop for the operating point, and a 1 uF capacitor from
``inn`` to an ac source opens it from 10 Hz up. Larger elements (1 GH and
1 GF) left the ac matrix ill-conditioned at the lowest points. The bench
prints ``out_dc_v``, the operating point of ``out``, sweeps from 10 Hz to
1 GHz at 50 points per decade, and hands the return ratio
``-v(out)/v(inn)`` to ``benches/measure/loop_gain.sp``.
``tests/tcl/ota_ac.test`` runs the bench on the schematic at tt with
``out_shift`` of +0.75 V. It requires ``out_dc_v`` within 10 mV of
``vcm`` + 0.75 V, rejects a copy of the bench with ``Vshift`` turned round,
and compares ``dc_gain_db`` with the slope of an open-loop DC transfer at the
same output level (49.01 dB against 48.98 dB in its run of 2026-12-26 on the
schematic of commit a19990a).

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

``benches/ota_offset.sp`` is a unity-gain follower at ``vcm`` and prints
``offset_mv``, the output minus ``inp``, for one mismatch sample.
``signoff`` runs it over 200 fixed-seed samples (seeds 1 to 200) at every CI
corner and reports mean - 3 sigma and mean + 3 sigma.

Sign-off run of 2026-12-26, resized for the low-supply gain
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every figure below comes from ``signoff run signoff/sc_integrator.toml -j 8``
on commit a19990a, the OTA at the sizes of the Devices table, unless its
paragraph names another run. The verdict is ``SIGNOFF PASS``. DRC, LVS and
PEX pass, ``ota.area_um2`` is 2338.9 um2 and ``ota.wiring_fF`` is 200.8 fF.
How the sizes were chosen, with the candidates that were tried, is in
``study/ota_sizing/results.md``.

The extracted wiring capacitance of each net is the sum of the coupling and
ground capacitors on that net in
``build/signoff/sc_integrator/netlists/ota.spice``, as
``tclsh study/ota_sizing/wiring.tcl NETLIST`` prints it. The column "before"
is the ``signoff run`` of commit 6f63806, at the sizes before the resize.

.. list-table::
   :header-rows: 1

   * - net
     - before (fF)
     - resized (fF)
   * - ``pa``
     - 14.42
     - 14.57
   * - ``pb``
     - 12.45
     - 12.73
   * - ``nm``
     - 12.07
     - 18.80
   * - ``out``
     - 9.87
     - 9.89
   * - ``tail``
     - 26.27
     - 26.21
   * - ``inp``
     - 19.05
     - 19.00
   * - ``inn``
     - 21.44
     - 20.21
   * - ``nbias``
     - 15.81
     - 15.73
   * - ``pdb``
     - 18.00
     - 17.06
   * - ``pd``
     - 13.86
     - 13.56
   * - ``ibias``
     - 6.42
     - 5.89

``nm`` carries 18.80 fF, above the 15 fF per mirror node that the plan's
sizing assumed. Of it, 10.1 fF lies inside ``ota_nmirror`` (Magic's
extraction of ``build/mag/ota_nmirror.mag`` alone: 8.95 fF to ``vss`` and
1.15 fF to ``out``), whose eight fingers of 3.75 um and two dummies make it
42.7 um long. The phase margins below include it.

``dc_gain`` asks for at least 40 dB at the five CI corners and
``dc_gain_low_supply`` for at least 40 dB at the two corners of 3.0 V, 125 C
and 1.2 times the reference, each with ``out`` at ``vcm`` and at
``vcm`` ± 0.75 V. Both are met. The least values are 44.15 dB at ss_hot
(target 42 dB) and 40.69 dB at ss_rc_low_iref_high, both with ``out_shift``
of +0.75 V. Before the resize the second row was 38.15 dB at
ss_rc_low_iref_high and 38.76 dB at ff_3v0_hot_iref_high, both with
``out_shift`` of -0.75 V. The table gives the gain in dB for each
``out_shift``.

.. list-table::
   :header-rows: 1

   * - corner
     - -0.75 V
     - 0 V
     - +0.75 V
   * - tt
     - 49.98
     - 52.23
     - 49.01
   * - ss_cold
     - 50.72
     - 53.59
     - 50.36
   * - ss_hot
     - 44.90
     - 49.51
     - 44.15
   * - ff_hot
     - 48.45
     - 50.17
     - 46.28
   * - ff_cold
     - 52.51
     - 54.08
     - 51.52
   * - ff_3v0_hot_iref_high
     - 42.73
     - 48.41
     - 41.38
   * - ss_rc_low_iref_high
     - 41.30
     - 47.87
     - 40.69

``phase_margin`` asks for at least 55 degrees with ``out`` at ``vcm`` at all
seven corners, and is met. The design target of 57 degrees is missed at
ff_cold (55.96 degrees) and ss_cold (56.90 degrees), which
``study/ota_sizing/results.md`` explains. The unity-gain frequency has no row
of its own.

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin (deg)
     - unity-gain frequency (MHz)
   * - tt
     - 57.64
     - 15.50
   * - ss_cold
     - 56.90
     - 16.17
   * - ss_hot
     - 60.20
     - 10.48
   * - ff_hot
     - 58.83
     - 13.99
   * - ff_cold
     - 55.96
     - 21.66
   * - ff_3v0_hot_iref_high
     - 59.32
     - 13.57
   * - ss_rc_low_iref_high
     - 58.53
     - 13.13

.. figure:: plots/loop_gain_tt.png

   Loop gain of ``ota_ac`` at tt with ``out`` at ``vcm``, from the run above,
   drawn by ``$PYTHON_EXE doc/plots/plots.py build/signoff/sc_integrator/spec
   doc/plots`` (needs matplotlib).

Offset
^^^^^^

The ``offset`` row asks that mean - 3 sigma and mean + 3 sigma of 200
samples (seeds 1 to 200) lie within ±15 mV at every CI corner. The design
target is ±12.5 mV over 1000 samples from seeds that the CI does not use
(design review R18, R23). The columns "CI" give the row's two values from the
run above. The columns "1000" come from ``tclsh
study/ota_sizing/offset_stats.tcl run NETLIST RUNDIR -corners "tt ss_cold
ss_hot ff_hot ff_cold" -first 30001 -samples 1000 -jobs 8`` on the extracted
netlist of the same run (2026-12-26), with the mean and sigma of those
samples.

.. list-table::
   :header-rows: 1

   * - corner
     - CI, mean - 3 sigma (mV)
     - CI, mean + 3 sigma (mV)
     - 1000, mean - 3 sigma (mV)
     - 1000, mean + 3 sigma (mV)
     - 1000, mean (mV)
     - 1000, sigma (mV)
   * - tt
     - -13.14
     - +10.34
     - -11.64
     - +9.68
     - -0.98
     - 3.55
   * - ss_cold
     - -12.26
     - +10.51
     - -10.81
     - +9.86
     - -0.47
     - 3.44
   * - ss_hot
     - -14.11
     - +11.23
     - -12.53
     - +10.61
     - -0.96
     - 3.86
   * - ff_hot
     - -14.60
     - +10.11
     - -13.02
     - +9.43
     - -1.80
     - 3.74
   * - ff_cold
     - -12.69
     - +9.76
     - -11.24
     - +9.08
     - -1.08
     - 3.39

The row is met at every corner, with 0.40 mV to spare at ff_hot. The target
is met at tt, ss_cold and ff_cold and missed at ss_hot (-12.53 mV) and ff_hot
(-13.02 mV). Over 4000 samples at ff_hot (seeds 50001 to 54000, the same
script and netlist) mean - 3 sigma is -13.22 mV (mean -1.84 mV, sigma
3.79 mV), against -13.10 mV for the OTA before the resize over the same
seeds. The CI's seeds 1 to 200 read 1.38 mV beyond that figure at ff_hot.
They are a fixed draw of this netlist, so the row gives the same value in
every CI run of this layout. A redraw of the OTA renumbers its extracted
devices and deals the seeds new draws, and the 200-sample estimate scatters
by about 0.6 mV (design review R23), so a redraw at these sizes can miss the
15 mV row.

.. figure:: plots/offset_ff_hot.png

   The 200 offset samples of ``ota_offset`` at ff_hot in the same run, drawn
   by the same script. Mean - 3 sigma is the -14.60 mV of the offset row.

The same script ran the deck again with the mismatch of one device group
at a time and the same seeds (``-corners "ss_hot ff_hot" -groups "all pair
mirror_a mirror_b nmirror tail other"``, same netlist and date). Each group's
variance is given as a share of the full run's:

.. list-table::
   :header-rows: 1

   * - corner
     - pair (M1a, M1b)
     - ``pa`` mirror (M2a, M3a)
     - ``pb`` mirror (M2b, M3b)
     - nfet mirror (M4, M5)
     - tail and bias diode
     - sum
   * - ss_hot
     - 16.9%
     - 31.3%
     - 31.9%
     - 19.7%
     - 0.0%
     - 99.8%
   * - ff_hot
     - 18.0%
     - 29.7%
     - 30.6%
     - 21.6%
     - 0.0%
     - 99.9%

The group sigmas at ff_hot are 1.59 mV for the pair, 2.04 mV and 2.07 mV for
the pfet mirrors and 1.74 mV for the nfet mirror. The breakdown of the OTA
of commit 8cbd1f0 (design review R22) gave the nfet mirror 1.86 mV to
1.99 mV with two fingers of 3.5 um a device. The dummies and the power-down devices add nothing measurable. The
sum lies within 0.2% of the full variance in this set of draws, so the
offset is linear in the draws and the groups cover every device that
counts.

Over 1000 samples the mean is negative at every corner and largest at ff_hot,
because M3b drives the diode M4 while M3a drives ``out`` at ``vcm``.
``signoff sim study/ota_sizing/transfer.toml drains`` (2026-12-26, extracted,
commit a19990a) prints the two drain voltages in a unity-gain follower at
``vcm`` and the supply current:

.. list-table::
   :header-rows: 1

   * - corner
     - M3a drain, ``out`` (V)
     - M3b drain, ``nm`` (V)
     - OTA supply current (uA)
     - with the reference (uA)
   * - tt
     - 1.649
     - 1.200
     - 19.62
     - 20.62
   * - ss_cold
     - 1.499
     - 1.221
     - 15.31
     - 16.11
   * - ss_hot
     - 1.499
     - 1.167
     - 15.70
     - 16.50
   * - ff_hot
     - 1.798
     - 1.173
     - 24.04
     - 25.24
   * - ff_cold
     - 1.799
     - 1.204
     - 23.67
     - 24.87
   * - ff_3v0_hot_iref_high
     - 1.499
     - 1.166
     - 23.55
     - 24.75
   * - ss_rc_low_iref_high
     - 1.499
     - 1.276
     - 23.34
     - 24.54

At ff_hot M3b works at 2.43 V source-drain voltage against 1.80 V for M3a,
and M4 at 1.17 V drain-source voltage against 1.80 V for M5. ``nm`` is one
gate-source voltage of M4. The resize raised the W/L of M4 and M5 for the
gain at ``vcm`` - 0.75 V, which lowered ``nm`` at ff_hot from 1.310 V to
1.173 V, and over seeds 30001 to 31000 the mean at ff_hot went from
-1.38 mV to -1.80 mV (``study/ota_sizing/results.md``). Raising ``nm``
towards ``vcm`` would need the opposite, a larger overdrive of M4 and M5,
which M5 cannot spare at the low end of the output range. The OTA draws
19.62 uA at tt without the reference, against 19.60 uA before the resize.

Transfer phase
^^^^^^^^^^^^^^

The study bench ``study/ota_sizing/transfer.sp`` simulates the integrator's
transfer phase around the extracted OTA with ideal 2 kOhm switches (section
"Transfer phase" of ``study/ota_sizing/results.md``). ``signoff sim
study/ota_sizing/transfer.toml transfer`` of 2026-12-26 on commit a19990a
gives the worst transfer's settling to 0.1% at each corner. The
integrator's own bench on the extracted integrator gives 358.6 ns at ss_hot
(``doc/sc_integrator.rst``).

.. list-table::
   :header-rows: 1

   * - corner
     - settling (ns)
   * - tt
     - 215.8
   * - ss_cold
     - 227.2
   * - ss_hot
     - 309.6
   * - ff_hot
     - 223.0
   * - ff_cold
     - 161.3
   * - ff_3v0_hot_iref_high
     - 232.0
   * - ss_rc_low_iref_high
     - 235.5

With one output finger instead of two in M3a and M3b (b/2), the integrator's
settling row fails at every corner but ff_cold (``doc/sc_integrator.rst``).
