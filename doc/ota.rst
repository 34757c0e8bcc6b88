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
together (design review R3). With two fingers per side, the b/2 fault draws
``pout`` with one finger. That fault is not added yet (pending row
``anilay:fault:mirror_half_ratio``).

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
     - 8
     - tail, I0 of eight bias fingers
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
diode on its own node, driven by M3b. The tail is eight fingers of the bias
diode's size, and I0 comes out slightly below eight times ``ibias`` because
the tail sits at a lower drain voltage than the diode. An even tail count
keeps the bias mirror in common centroid around a single reference finger.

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
into which cell, the order of the stack, the order of the trunks and which
nets are ports. Every shape is drawn by the procedures of the ``anilay``
package, which ``doc/anilay.rst`` describes. The script refuses to draw a
mirror whose two groups differ in kind, w or l, and it draws each mirror ratio
as the ratio of the groups' finger counts.

Each transistor group is its own cell inside its own guard ring. The cells
are stacked from bottom to top as follows:

.. list-table::
   :header-rows: 1
   :widths: 18 26 56

   * - cell
     - procedure
     - devices
   * - ``ota_pdn_0``
     - ``rows_by_size``
     - XMsw and XMin, each on an island of its own
   * - ``ota_pdn_1``
     - ``rows_by_size``
     - XMpb and XMpn, one island on their common ``vss`` source
   * - ``ota_tail``
     - ``mirror``
     - XMbias as the reference on an island of its own, with an island of
       four XMtail fingers on each side
   * - ``ota_nmirror``
     - ``mirror``
     - XM4 as the reference, XM5 as the output
   * - ``ota_pair``
     - ``diffpair``, two rows
     - XM1a and XM1b, cross-coupled as ``A A B B`` below ``B B A A``
   * - ``ota_pmirror_a``
     - ``mirror``
     - XM2a as the reference, XM3a as the output to ``out``
   * - ``ota_pmirror_b``
     - ``mirror``
     - XM2b as the reference, XM3b as the output to ``nm``
   * - ``ota_pup_0``
     - ``rows_by_size``
     - XMppa and XMppb, one island on their common ``vdd`` source
   * - ``ota_pup_1``
     - ``rows_by_size``
     - XMip

Every island of the tail, the pair and the mirrors has one dummy finger at
each end on its own diffusion. The rows of ``rows_by_size`` hold unmatched
switches and have no dummies. The cells are right-aligned on
the outer edges of their rings. The nfet rings abut, and so do the pfet rings,
which share their nwell. 0.5 um separates the pair's ring from the first
nwell. The rings of each kind therefore form one ``vss`` and one ``vdd`` net.

Every bus leaves its cell on metal2 towards a channel on the right, where each
net has one metal3 trunk. From the cells outward the trunks are ``pa``,
``out``, ``pb``, ``nm``, ``tail``, ``inp``, ``inn``, ``nbias``, ``pdb``,
``pd`` and ``ibias``. The mirror nodes take the trunks nearest the cells, so
their stubs are the shortest, and ``out`` lies between ``pa`` and ``pb`` so
that the two mirror-node trunks are not neighbours. The ports ``inp``,
``inn``, ``out``, ``ibias`` and ``pd`` are labelled on metal3 at the top of
their trunks, and ``vss`` and ``vdd`` on metal1 at the lower-left corner of
the lowest nfet ring and the lowest pfet ring.

``make`` runs the script in Magic and writes the cells to ``build/mag`` and
the layout to ``build/gds/ota.gds``.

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
same output level (47.21 dB against 47.19 dB in its run of 2026-12-25).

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
``signoff`` runs it over 40 fixed-seed samples at every CI corner and reports
mean - 3 sigma and mean + 3 sigma.

Sign-off run of 2026-12-25, dummies on the diffusion
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every figure below comes from ``signoff run signoff/sc_integrator.toml`` of
2026-12-25, run after the dummies were moved onto the active diffusion (the
run that also signs off the gallery of ``doc/gallery.rst``), on the extracted
netlist of the OTA. DRC passes, LVS matches 22 devices and 7 ports, PEX
passes, and the verdict is ``SIGNOFF OPEN``. The figures are read from
``build/signoff/sc_integrator/spec/values.csv`` and from the ``run.log`` of
each ``ota_ac`` run. The OTA's area is 4589.2 um2.

The extracted wiring capacitance of each net is the sum of the coupling and
ground capacitors on that net in
``build/signoff/sc_integrator/netlists/ota.spice``. The earlier run of the
same day, on the layout with each dummy on an island of its own, is given
beside it:

.. list-table::
   :header-rows: 1

   * - net
     - separate dummy islands (fF)
     - dummies on the diffusion (fF)
   * - ``pa``
     - 23.89
     - 20.98
   * - ``pb``
     - 24.44
     - 22.00
   * - ``nm``
     - 20.35
     - 20.67
   * - ``out``
     - 13.96
     - 16.50
   * - ``tail``
     - 21.58
     - 28.11
   * - ``inp``
     - 16.73
     - 15.98
   * - ``inn``
     - 16.89
     - 16.17
   * - ``nbias``
     - 21.47
     - 22.81
   * - ``pdb``
     - 16.74
     - 15.67
   * - ``pd``
     - 15.86
     - 15.49
   * - ``ibias``
     - 10.47
     - 10.57

The tail row is the widest cell, 53.98 um against 44.83 um before, because
the single reference finger now sits on an island of its own with a dummy on
each side, and each of the three islands has its two dummies. The stack takes
the width of its widest cell, so the area grew from 3771.4 um2 to 4589.2 um2
although every other cell became 4 to 7 um narrower. ``tail`` gained the four
dummies of the pair, and ``out`` those of the nfet mirror and of the first
pfet mirror. ``pa`` and ``pb`` lost wiring with the narrower pair and mirror
rows. The mirror nodes still carry more than the 15 fF per node with which
the sizing was first chosen on the schematic.

The ``dc_gain`` row asks for at least 40 dB at every corner with ``out`` at
``vcm`` and at ``vcm`` ± 0.75 V, the integrator's output range. Every value
meets it, and the least is at ss_hot with ``out_shift`` of +0.75 V. The
table gives the gain in dB for each ``out_shift``.

.. list-table::
   :header-rows: 1

   * - corner
     - -0.75 V
     - 0 V
     - +0.75 V
   * - tt
     - 50.32
     - 51.23
     - 47.21
   * - ss_cold
     - 53.12
     - 53.64
     - 48.83
   * - ss_hot
     - 46.94
     - 49.25
     - 42.51
   * - ff_hot
     - 47.29
     - 48.35
     - 44.38
   * - ff_cold
     - 51.82
     - 52.63
     - 49.73

The ``phase_margin`` row asks for at least 55 degrees with ``out`` at
``vcm``. Every corner meets it, and the least is at ff_cold (57.93 degrees in
the earlier run). The unity-gain frequency has no row of its own.

.. list-table::
   :header-rows: 1

   * - corner
     - phase margin (deg)
     - unity-gain frequency (MHz)
   * - tt
     - 60.80
     - 14.96
   * - ss_cold
     - 60.42
     - 15.43
   * - ss_hot
     - 63.69
     - 9.91
   * - ff_hot
     - 61.66
     - 13.63
   * - ff_cold
     - 58.71
     - 21.28

The ``offset`` row asks that mean - 3 sigma and mean + 3 sigma of 40 samples
both lie within ±15 mV at every CI corner. The mean and 3 sigma columns are
half the sum and half the difference of the two reported values. The row is
met at every corner in this run, and its row on ``signoff/pending`` was
removed. In the earlier run it was missed at ss_hot on both sides and at
ff_hot on the negative side (least -15.48 mV). The mismatch of each device is
drawn in netlist order, and the extracted netlist now holds other devices in
another order (dummies on ``tail``, ``out``, ``nm`` and ``nbias``, and a new
finger order of the pair), so the 40 samples are not those of the earlier run.
The 3 sigma at tt fell from 13.52 mV to 10.16 mV, more than the sampling
error of a 3 sigma estimated from 40 samples (about 11%). No change to the
matched devices explains it, and its cause was not isolated. The margin to
the row is therefore not counted on for the resize (design review R15, R18).

.. list-table::
   :header-rows: 1

   * - corner
     - mean - 3 sigma (mV)
     - mean + 3 sigma (mV)
     - mean (mV)
     - 3 sigma (mV)
   * - tt
     - -11.59
     - +8.73
     - -1.43
     - 10.16
   * - ss_cold
     - -10.70
     - +9.08
     - -0.81
     - 9.89
   * - ss_hot
     - -12.77
     - +10.12
     - -1.32
     - 11.44
   * - ff_hot
     - -13.23
     - +8.20
     - -2.52
     - 10.71
   * - ff_cold
     - -11.01
     - +7.82
     - -1.60
     - 9.41

No 200-sample run of the extracted netlist has been made, and no figure of
the integrator exists yet.
