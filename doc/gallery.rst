Gallery
=======

The gallery draws each primitive of the ``anilay`` package as a cell of its
own, at the least size and at larger ones, so that drc, lvs and pex run on
every primitive in CI and not only inside the OTA. ``blocks/gallery/layout.tcl``
lists the cells and their sizes in one table, and ``make`` draws them into
``build/mag`` and ``build/gds``. Each cell has a hand-written schematic,
``blocks/gallery/CELL.spice``, which lists every dummy that does not have all
of its terminals on the rail (``doc/anilay.rst``, Dummies). Every cell is a
``[[cell]]`` of ``signoff/sc_integrator.toml``. The nets are the
generators' defaults: ``g``, ``d`` and ``s`` for a row, ``ga``, ``gb``,
``da``, ``db`` and ``s`` for a pair, and ``g`` (the reference's drain) and
``out`` for a mirror, with the rail ``vss`` or ``vdd``.

A ring cell holds one device of its kind with the nets ``g``, ``d`` and
``s``. The device is drawn by ``device_row`` without a ring and without
dummies as ``CELL_device``, and ``guard_ring -around`` places it in the ring
cell and draws the ring around it on ``vss`` or ``vdd``. The device then has
no terminal on the rail, and the ring is its only body tie (the p-substrate
for ``ring_nfet``, the nwell for ``ring_pfet``). Its GDS holds both cells.

Areas
-----

The area is ``CELL.area_um2`` and the wiring is ``CELL.wiring_fF`` of
``signoff run signoff/sc_integrator.toml`` of 2026-12-25 after the OTA's
resize for the transfer phase, in which the diode drains of the mirrors rise
straight to their gate track and the two rows of a pair face each other (the
run of the OTA figures in ``doc/ota.rst``). The figures of ``ring_nfet`` and
``ring_pfet`` are from ``signoff run signoff/sc_integrator.toml --only
lvs,drc,pex`` of 2026-12-25 after the two cells were redrawn around one
device, which gave the same figures for every other gallery cell. The kit
column is the area that the kit's own Magic device generator draws for the
same transistors, from ``blocks/gallery/kit_area.txt``, which
``blocks/gallery/kit_area.tcl`` wrote in its one run of 2026-12-25 (Magic
8.3.629, sky130A of open_pdks 1.0.493). The ratio is the gallery cell's area
over the kit's.

.. list-table::
   :header-rows: 1
   :widths: 26 30 11 11 9 13

   * - cell
     - devices (W/L in um)
     - area (um2)
     - kit (um2)
     - ratio
     - wiring (fF)
   * - ``row_nfet_least``
     - nfet, 0.42/0.5, 1 finger
     - 28.54
     - 8.34
     - 3.42
     - 2.07
   * - ``row_nfet_large``
     - nfet, 5/2, 8 fingers
     - 268.55
     - 153.95
     - 1.74
     - 20.87
   * - ``row_pfet_least``
     - pfet, 0.42/0.5, 1 finger
     - 35.39
     - 10.44
     - 3.39
     - 7.87
   * - ``row_pfet_large``
     - pfet, 5/2, 8 fingers
     - 284.82
     - 164.26
     - 1.73
     - 61.55
   * - ``pair_one_row``
     - nfet, 2/1, 2 fingers a side, 1 row
     - 97.17
     - 41.86
     - 2.32
     - 11.06
   * - ``pair_two_rows``
     - nfet, 2/1, 4 fingers a side, 2 rows
     - 249.64
     - 65.49
     - 3.81
     - 19.82
   * - ``mirror_nfet_1to1_small``
     - nfet, 1/1, 2 to 2 fingers
     - 66.93
     - 32.72
     - 2.05
     - 4.46
   * - ``mirror_nfet_1to2_small``
     - nfet, 1/1, 2 to 4 fingers
     - 71.40
     - 41.96
     - 1.70
     - 5.07
   * - ``mirror_nfet_1to4_small``
     - nfet, 1/1, 2 to 8 fingers
     - 100.50
     - 60.43
     - 1.66
     - 8.16
   * - ``mirror_nfet_1to1_large``
     - nfet, 4/2, 2 to 2 fingers
     - 155.01
     - 86.46
     - 1.79
     - 9.46
   * - ``mirror_nfet_1to2_large``
     - nfet, 4/2, 2 to 4 fingers
     - 178.50
     - 116.60
     - 1.53
     - 10.09
   * - ``mirror_nfet_1to4_large``
     - nfet, 4/2, 2 to 8 fingers
     - 257.64
     - 176.87
     - 1.46
     - 16.79
   * - ``mirror_pfet_1to1_small``
     - pfet, 1/1, 2 to 2 fingers
     - 75.69
     - 38.67
     - 1.96
     - 16.10
   * - ``mirror_pfet_1to2_small``
     - pfet, 1/1, 2 to 4 fingers
     - 79.94
     - 48.91
     - 1.63
     - 17.06
   * - ``mirror_pfet_1to4_small``
     - pfet, 1/1, 2 to 8 fingers
     - 110.39
     - 69.40
     - 1.59
     - 24.49
   * - ``mirror_pfet_1to1_large``
     - pfet, 4/2, 2 to 2 fingers
     - 168.00
     - 95.77
     - 1.75
     - 33.15
   * - ``mirror_pfet_1to2_large``
     - pfet, 4/2, 2 to 4 fingers
     - 191.79
     - 127.69
     - 1.50
     - 35.19
   * - ``mirror_pfet_1to4_large``
     - pfet, 4/2, 2 to 8 fingers
     - 273.32
     - 191.54
     - 1.43
     - 52.25
   * - ``ring_nfet``
     - nfet, 2/1, 1 finger, no dummies
     - 24.20
     - none
     - none
     - 1.95
   * - ``ring_pfet``
     - pfet, 2/1, 1 finger, no dummies
     - 31.19
     - none
     - none
     - 7.04

The kit's generator (``sky130::sky130_fd_pr__nfet_g5v0d10v5`` and its pfet
twin, called through ``magic::gencell`` with ``guard 1`` and its other
parameters at their defaults) draws one device of ``nf`` fingers with a
contacted strip and metal1 between every two gates, a poly contact at both
ends of every gate, and a tap ring with local interconnect on all four sides.
It draws no dummy fingers, no metal1 on the ring, no metal2 and no wiring that
joins the fingers' gates, sources or drains. A cell of two transistors is
counted as two devices, each in its own ring, with no space between the rings
and no routing, so the kit column understates what a placed and wired pair or
mirror takes. The kit paints pwell 0.18 um beyond its p-tap ring, which its
nfet boxes include and the gallery's nfet cells, which end at the tap, do
not. ``kit_area.txt`` was written while the ring cells held no device, so it
has no figure for them.

A gallery cell adds a dummy at each end of each island, the metal2 gate and
strip tracks with their buses to the cell's right edge, join columns for the
gates and the source of a two-row pair, and the ring's metal1 strap, and it
holds all of its transistors in one ring. The overhead is largest at the
least size, where the ring, the tracks and two dummies surround a single
0.42 um finger, and falls to about 1.45 at the larger mirrors.

OTA cell utilisation
--------------------

The same cells make up the OTA. The table compares the share of the OTA's
bounding box that its cells with their rings cover, read from
``build/gds/ota.gds`` with KLayout (instance bounding boxes of the top
cell), for the column of ``stack`` and ``channel`` on main at commit 8cbd1f0,
for the rows of ``place_rows`` and ``trunks`` (``doc/ota.rst``, Layout) at
the sizes before the resize of commit a19990a, and for the rows at the
resized sizes of that commit. The rows split the power-down devices into
single-device cells, so the cell count rose by one and the cells' area fell
slightly. The resize widened the pfet mirrors and drew the nfet mirror with
four fingers a device, which added 80 um2 of cells.

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 22 18

   * - floorplan
     - cells
     - cells (um2)
     - bounding box (um2)
     - utilisation
   * - one column, channel beside
     - 11
     - 1746.4
     - 5126.0 (61.82 by 82.93 um)
     - 34.1%
   * - rows, trunks over the cells
     - 12
     - 1739.9
     - 2225.3 (45.85 by 48.54 um)
     - 78.2%
   * - rows, resized
     - 12
     - 1819.7
     - 2338.9 (47.85 by 48.89 um)
     - 77.8%

Checks
------

``signoff run`` passes drc, lvs and pex on every cell of the gallery. In the
ring cells lvs compares the one device and takes the ring as its body
connection. ``tests/magic/gallery.test`` reads back each ring cell. It
requires the ring's net on metal1 and ``g``, ``d`` and ``s`` on metal2 as the
cell's only ports, and on a flat copy of the cell one closed tap and one
closed metal1 strap around the device and one extracted device of the cell's
model with its body on the ring's net. It also shows that a ring cut through
on one side fails. ``tests/magic/dummies.test`` reads back every row, pair
and mirror of the gallery and requires every active finger to have a gate of
its own length at the finger pitch on both sides on its own island, and
every dummy to share an island with active fingers. It does not read the
ring cells, whose device has no dummies.

When Magic writes the GDS of ``ring_nfet`` it reports two places where the
ring cell and its device disagree on the thick-oxide marker (HVI, "parent
and child disagree on CIF"). Both are strips 0.03 um wide along the outer
left and right edges of the ring's marker, level with the device. The GDS
that it writes passes drc.
