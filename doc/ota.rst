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
     - 1.5
     - 3
     - 2
     - diodes on ``pa`` and ``pb``
   * - pout
     - XM3a, XM3b
     - pfet
     - 1.5
     - 3
     - 2
     - mirror outputs, b = pout nf / pmirror nf = 1
   * - nmirror
     - XM4, XM5
     - nfet
     - 0.75
     - 3.5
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
(gates of M2b and M3b), ``nm`` (gates of M4 and M5) and ``pdb``. How these
sizes were reached is recorded in ``study/ota_sizing/results.md``.

The schematic also lists the layout's dummies that do not have every
terminal on a rail, each with its gate on the rail and both channel ends on
the net of the strip it shares, so that LVS matches them and the schematic
testbenches see their capacitance:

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
   * - XMdn
     - nmirror
     - 2
     - ``out``, at the ends of ``ota_nmirror``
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
to the integrator and are not part of this cell. The integrator is not built
yet.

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
   ``build/gds/ota.gds`` of commit 6f63806 by ``$PYTHON_EXE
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
     - ``ota_nmirror``, ``ota_pup_0``, from 10.5 um
     - XM4 and XM5, then XMip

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

The bounding box is 45.85 um by 48.54 um, 2225.3 um2, against 61.82 um by
82.93 um (5126.0 um2) in one column with the trunks in a channel beside it,
and the cells with their rings cover 78% of it against 34%
(``doc/gallery.rst``). ``make`` runs the script in Magic and writes the cells
to ``build/mag`` and the layout to ``build/gds/ota.gds``.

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
same output level (48.51 dB against 48.47 dB in its run of 2026-12-25 on the resized schematic).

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

Sign-off run of 2026-12-25, pins on the top edge
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The figures below come from ``signoff run signoff/sc_integrator.toml -j 6``
on commit 6f63806, after ``pd``, ``vdd`` and ``vss`` were brought to the top
edge as pins for the integrator. The verdict is ``SIGNOFF PASS``. DRC, LVS
and PEX pass, ``ota.area_um2`` is still 2225.3 um2, and ``ota.wiring_fF`` is
194.4 fF (193.3 fF in the run below). Of the mirror nodes only ``nm`` moved,
from 11.96 fF to 12.07 fF (``pa`` 14.42 fF, ``pb`` 12.45 fF), and ``pd`` went
from 13.44 fF to 13.86 fF. The least gain is 43.17 dB at ss_hot with
``out_shift`` of +0.75 V, and the least phase margin 58.06 degrees at
ff_cold (59.77 tt, 59.22 ss_cold, 62.29 ss_hot, 60.75 ff_hot). The offset
row gives the figures of the table below to 0.01 mV, worst -14.24 mV at
ff_hot.

.. figure:: plots/loop_gain_tt.png

   Loop gain of ``ota_ac`` at tt with ``out`` at ``vcm``, from the run above,
   drawn by ``$PYTHON_EXE doc/plots/plots.py build/signoff/sc_integrator/spec
   doc/plots`` (needs matplotlib).

.. figure:: plots/offset_ff_hot.png

   The 200 offset samples of ``ota_offset`` at ff_hot in the same run, drawn
   by the same script. Mean - 3 sigma is the -14.24 mV of the offset row.

Sign-off run of 2026-12-25, redrawn in rows
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The figures below come from ``signoff run signoff/sc_integrator.toml`` on
commit 0d74860, with the OTA drawn in rows at today's sizes. DRC, LVS and
PEX pass, and ``ota.area_um2`` is 2225.3 um2 (5126.0 um2 before).
``ota.wiring_fF`` is 193.3 fF (208.1 fF before). The wiring of each net is
read as in the run below. The column "column" is that run.

.. list-table::
   :header-rows: 1

   * - net
     - column (fF)
     - rows (fF)
   * - ``pa``
     - 13.41
     - 14.42
   * - ``pb``
     - 13.41
     - 12.45
   * - ``nm``
     - 11.47
     - 11.96
   * - ``out``
     - 15.98
     - 9.87
   * - ``tail``
     - 29.27
     - 26.27
   * - ``inp``
     - 18.34
     - 19.05
   * - ``inn``
     - 19.11
     - 21.44
   * - ``nbias``
     - 18.13
     - 15.81
   * - ``pdb``
     - 16.52
     - 18.00
   * - ``pd``
     - 17.30
     - 13.44
   * - ``ibias``
     - 11.16
     - 6.42

Every mirror node stays under 15 fF, metal3 over it included. The buses now
end at their last via, but the trunks of ``pa`` and ``nm`` run over the
cells between their taps (the pair's height for ``pa``, the pfet mirrors for
``nm``), so ``pa`` and ``nm`` gained about 1 fF and ``pb`` lost 1 fF.
``out`` lost 6 fF, because its trunk now runs from M3a straight up to M5
instead of through a channel.

The gain and phase margin are those of the run below to within 0.2 degrees:
the least gain is 43.17 dB at ss_hot with ``out_shift`` of +0.75 V, and the
least phase margin is 58.08 degrees at ff_cold (59.79 tt, 59.24 ss_cold,
62.31 ss_hot, 60.77 ff_hot), so the 57-degree target holds.

The redraw renumbers the extracted devices and deals every seed new draws
(design review R23). Over the CI's 200 samples the offset row gives:

.. list-table::
   :header-rows: 1

   * - corner
     - mean - 3 sigma (mV)
     - mean + 3 sigma (mV)
   * - tt
     - -12.81
     - 9.77
   * - ss_cold
     - -12.03
     - 9.95
   * - ss_hot
     - -13.65
     - 10.90
   * - ff_hot
     - -14.24
     - 9.42
   * - ff_cold
     - -12.44
     - 8.97

The row holds with 0.76 mV to spare at ff_hot. Over seeds 30001 to 31000
(``tclsh study/ota_sizing/offset_stats.tcl run NETLIST RUNDIR -corners
"ff_hot ss_hot" -first 30001 -samples 1000 -groups "all pair mirror_a
mirror_b nmirror tail"`` on the extracted netlist of this run) the redrawn OTA
gives mean - 3 sigma of -12.64 mV at ff_hot (mean -1.38 mV, sigma 3.75 mV)
and -11.99 mV at ss_hot (mean -0.31 mV, sigma 3.89 mV), against -13.49 mV
and -12.86 mV for the column on the same seeds. The 12.5 mV target is still
missed at ff_hot. The mirrors carry 82% of the variance at ff_hot and 83% at
ss_hot, the pair the rest, as before.

Sign-off run of 2026-12-25, resized for the transfer phase
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every figure below comes from ``signoff run signoff/sc_integrator.toml`` of
2026-12-25, run after the resize and the new floorplan, on the extracted
netlist of the OTA. DRC passes, LVS matches 23 devices and 7 ports, PEX
passes with 208.1 fF of wiring, and the verdict is ``SIGNOFF OPEN``. The
figures are read from ``build/signoff/sc_integrator/spec/values.csv`` and
from the ``run.log`` of each ``ota_ac`` run. The OTA's area is 5126.0 um2
(4589.2 um2 before).

The extracted wiring capacitance of each net is the sum of the coupling and
ground capacitors on that net in
``build/signoff/sc_integrator/netlists/ota.spice``, as
``tclsh study/ota_sizing/wiring.tcl NETLIST`` prints it. Each capacitor
counts on both of its nets, so the sum over every net is twice the 208.1 fF
that PEX reports, which it is (416.1 fF). The column "before" is the layout
of the earlier sign-off of the same day, with the old floorplan and sizes.

.. list-table::
   :header-rows: 1

   * - net
     - before (fF)
     - resized (fF)
   * - ``pa``
     - 20.98
     - 13.41
   * - ``pb``
     - 22.00
     - 13.41
   * - ``nm``
     - 20.67
     - 11.47
   * - ``out``
     - 16.50
     - 15.98
   * - ``tail``
     - 28.11
     - 29.27
   * - ``inp``
     - 15.98
     - 18.34
   * - ``inn``
     - 16.17
     - 19.11
   * - ``nbias``
     - 22.81
     - 18.13
   * - ``pdb``
     - 15.67
     - 16.52
   * - ``pd``
     - 15.49
     - 17.30
   * - ``ibias``
     - 10.57
     - 11.16

The mirror nodes lost about a third of their wiring, half of it to the new
floorplan and half to the device cells, whose diode drains now rise straight
to the gate track and whose two-row pair shares one drain bus per side
between its rows (``doc/anilay.rst``). ``inp`` and ``inn`` gained wiring,
because the pair's gate tracks now lie outside its rows, and ``inn`` carries
0.77 fF more than ``inp``, because its join column is the outer one.

The ``dc_gain`` row asks for at least 40 dB at every corner with ``out`` at
``vcm`` and at ``vcm`` ± 0.75 V, the integrator's output range. Every value
meets it and also the design target of 42 dB. The least is 43.17 dB at
ss_hot with ``out_shift`` of +0.75 V. The table gives the gain in dB for each
``out_shift``.

.. list-table::
   :header-rows: 1

   * - corner
     - -0.75 V
     - 0 V
     - +0.75 V
   * - tt
     - 49.36
     - 52.34
     - 48.51
   * - ss_cold
     - 52.19
     - 55.06
     - 50.47
   * - ss_hot
     - 44.14
     - 50.64
     - 43.17
   * - ff_hot
     - 46.15
     - 49.06
     - 45.03
   * - ff_cold
     - 50.83
     - 53.43
     - 50.87

The ``phase_margin`` row asks for at least 55 degrees with ``out`` at
``vcm``. Every corner meets it and also the design target of 57 degrees. The
least is 58.26 degrees at ff_cold. The unity-gain frequency has no row of its
own.

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin (deg)
     - unity-gain frequency (MHz)
   * - tt
     - 59.96
     - 15.41
   * - ss_cold
     - 59.41
     - 16.10
   * - ss_hot
     - 62.46
     - 10.41
   * - ff_hot
     - 60.94
     - 13.89
   * - ff_cold
     - 58.26
     - 21.58

The ``offset`` row asks that mean - 3 sigma and mean + 3 sigma of 200 samples
both lie within ±15 mV at every CI corner. Until the lock of 2026-12-25 it took
40 samples, over which this netlist gave its least value, -11.03 mV, at
ff_hot. ``signoff run signoff/sc_integrator.toml`` after the lock was copied
(2026-12-25, the same extracted netlist) gives the figures below, which
``signoff sim signoff/sc_integrator.toml ota_offset --samples 200`` had given
before, because the seeds are the same. The mean and 3 sigma columns are half
the sum and half the difference of the two reported values. The row is met at
every corner, and the least value is -11.56 mV at ff_hot.

.. list-table::
   :header-rows: 1

   * - corner
     - mean - 3 sigma (mV)
     - mean + 3 sigma (mV)
     - mean (mV)
     - 3 sigma (mV)
   * - tt
     - -10.25
     - +9.45
     - -0.40
     - 9.85
   * - ss_cold
     - -9.55
     - +9.67
     - +0.06
     - 9.61
   * - ss_hot
     - -10.88
     - +10.49
     - -0.19
     - 10.68
   * - ff_hot
     - -11.56
     - +9.05
     - -1.25
     - 10.30
   * - ff_cold
     - -10.01
     - +8.70
     - -0.66
     - 9.36

1000 samples of the extracted netlist
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The design target is that mean - 3 sigma and mean + 3 sigma lie within
±12.5 mV at every CI corner over 1000 samples from seeds that the CI does not
use (design review R18, R23). ``study/ota_sizing/offset_stats.tcl`` ran
``benches/ota_offset.sp`` on the same extracted netlist over seeds 30001 to
31000 on 2026-12-25 (commands in section "Offset over many samples" of
``study/ota_sizing/results.md``). The target is met at tt, ss_cold and
ff_cold and missed at ss_hot and ff_hot. At ff_hot the CI's 200 seeds read
1.93 mV less than these 1000 samples.

.. list-table::
   :header-rows: 1

   * - corner
     - mean - 3 sigma (mV)
     - mean + 3 sigma (mV)
     - mean (mV)
     - sigma (mV)
   * - tt
     - -12.12
     - +10.55
     - -0.78
     - 3.78
   * - ss_cold
     - -11.37
     - +10.75
     - -0.31
     - 3.69
   * - ss_hot
     - -12.86
     - +11.68
     - -0.59
     - 4.09
   * - ff_hot
     - -13.49
     - +10.20
     - -1.64
     - 3.95
   * - ff_cold
     - -11.81
     - +9.75
     - -1.03
     - 3.59

Over disjoint windows of the same run, the 200-sample estimate of
mean - 3 sigma at ff_hot lies between -14.26 mV and -12.41 mV, and no window
of 200 misses the 15 mV row at any corner. Six of the 125 windows of 40
samples miss it, three of them at ff_hot.

The same study ran the deck again with the mismatch of one device group at a
time and the same seeds. Each group's variance is given as a share of the
full run's variance:

.. list-table::
   :header-rows: 1

   * - corner
     - pair (M1a, M1b)
     - ``pa`` mirror (M2a, M3a)
     - ``pb`` mirror (M2b, M3b)
     - nfet mirror (M4, M5)
     - tail and bias diode
     - sum
   * - tt
     - 18.6%
     - 24.9%
     - 26.5%
     - 24.3%
     - 0.0%
     - 94.2%
   * - ss_hot
     - 16.1%
     - 26.5%
     - 28.1%
     - 23.6%
     - 0.0%
     - 94.3%
   * - ff_hot
     - 17.3%
     - 25.9%
     - 27.5%
     - 23.5%
     - 0.0%
     - 94.3%

The dummies and the power-down devices add less than 0.05%. The sum lies
within 6% of the full variance, and the rest is the correlation between the
groups in this one set of draws (``study/ota_sizing/results.md``). The three
mirrors carry about 83% of the summed variance and the pair 17%, so a resize
for the target must work on the mirrors. The ``pb`` mirror has the largest
single share.

Over 1000 samples the mean is negative at every corner and largest at ff_hot,
because M3b drives the diode M4 while M3a drives ``out`` at ``vcm``.
``signoff sim study/ota_sizing/transfer.toml drains`` (2026-12-25, extracted)
prints the two drain voltages in a unity-gain follower at ``vcm``:

.. list-table::
   :header-rows: 1

   * - corner
     - M3a drain, ``out`` (V)
     - M3b drain, ``nm`` (V)
     - OTA supply current (uA)
     - with the reference (uA)
   * - tt
     - 1.649
     - 1.291
     - 19.60
     - 20.60
   * - ss_cold
     - 1.500
     - 1.280
     - 15.30
     - 16.10
   * - ss_hot
     - 1.499
     - 1.264
     - 15.68
     - 16.48
   * - ff_hot
     - 1.798
     - 1.310
     - 24.01
     - 25.21
   * - ff_cold
     - 1.799
     - 1.294
     - 23.64
     - 24.84

The same bench on the schematic (``--schematic``) gives ``nm`` at 1.297 V
and 23.28 uA at ff_hot, against 1.310 V and 24.01 uA extracted.

At ff_hot M3b works at 2.29 V source-drain voltage against 1.80 V for M3a,
and M4 at 1.31 V drain-source voltage against 1.80 V for M5. ``nm`` is one
gate-source voltage of M4, and raising it towards ``vcm`` needs a larger
overdrive of M4 and M5, which M5 cannot spare at the low end of the output
range. The schematic sweep of section "Level of nm" in
``study/ota_sizing/results.md`` moved the systematic offset at ff_hot from
-1.52 mV to -1.24 mV with the nfet mirror at 0.5/3.5 um per finger, while
the gain at ss_hot with ``out`` at ``vcm`` - 0.75 V fell from 42.49 dB to
37.65 dB, below the 42 dB target. The drawn nfet mirror therefore keeps its
W/L. The longer mirrors and pair (pfets at L = 3 um, nfet mirror at 3.5 um,
pair at 4 um) lowered the mean instead. On the schematic the systematic
offset at ff_hot is -1.52 mV, against -2.01 mV for the sizing before the
resize (section "Chosen sizing" of the same file).

Transfer phase
^^^^^^^^^^^^^^

The tail ratio was chosen with the integrator's transfer phase, which the
study bench ``study/ota_sizing/transfer.sp`` simulates around the extracted
OTA (section "Transfer phase" of ``study/ota_sizing/results.md``). The worst
transfer settles to 0.1% in 320.1 ns at ss_hot with ten tail fingers, and in
374.5 ns with eight, so ten is the least even count that stays within
330 ns. ``signoff sim study/ota_sizing/transfer.toml transfer`` of
2026-12-25 gives, on the extracted OTA as signed off:

.. list-table::
   :header-rows: 1

   * - corner
     - settling (ns)
   * - tt
     - 222.2
   * - ss_cold
     - 235.5
   * - ss_hot
     - 320.1
   * - ff_hot
     - 228.4
   * - ff_cold
     - 165.5

With one output finger instead of two in M3a and M3b (b/2), the same bench
gives 442.4 ns at tt, 456.0 ns at ss_cold, no settling within the phase at
ss_hot (reported as 481 ns), 445.5 ns at ff_hot and 351.5 ns at ff_cold. No
integrator and no figure of the integrator's own benches exist yet.
