Capacitor array
===============

The capacitor array holds the three capacitors of the switched-capacitor
integrator, Cin, Cout and CS, as equal MiM units
(``sky130_fd_pr__cap_mim_m3_1``) in common-centroid order. The cell
``caparray`` is drawn by ``anilay::caparray`` from ``blocks/caparray/params.tcl``
in ``blocks/caparray/layout.tcl``, and its hand-written schematic is
``blocks/caparray/caparray.spice``. It is signed off as a cell of its own
(drc, lvs and pex in ``signoff/sc_integrator.toml``).

Design
------

Every unit is an 11 um square of capm. Cin has 2 units, Cout 8 and CS 2, so
Cout/Cin is 4 by construction and CS equals Cin. The 12 active units stand in
3 rows of 4 with one ring of dummy units around them, 30 units in all. Units
are 1.5 um apart between capm edges, above the 1.48 um that units of
different capacitors need. The order, top row first, with D for a dummy:

.. list-table::
   :widths: 16 16 16 16 16 16

   * - D
     - D
     - D
     - D
     - D
     - D
   * - D
     - Cout
     - Cout
     - CS
     - Cout
     - D
   * - D
     - Cout
     - Cin
     - Cin
     - Cout
     - D
   * - D
     - Cout
     - CS
     - Cout
     - Cout
     - D
   * - D
     - D
     - D
     - D
     - D
     - D

Cin takes the two centre units, CS the next pair mirrored through the centre,
and Cout the rest, so the centroids of all three coincide. A routing channel
runs between the first and second columns and another between the third and
fourth. The plates of each unit reach the tracks of its channel, and no wire
runs over a unit, so the top plates of Cin and Cout (the virtual ground) keep
1.34 um or more from every other capacitor's units. Both plates of every dummy
are on ``dummy``, so the dummies extract as shorted capacitors and the
schematic lists only the 12 active units.

The cell is 85.74 um by 69.08 um, 5922.9 um2 by signoff's area figure. Seven
metal2 buses in its lowest 6.6 um bring every net out to the left edge. A
block taps them from below with metal3 trunks that end in this bus strip,
1.34 um or more under the lowest capm and clear of the array's own metal3
there (``strip`` in the returned dict, ``doc/anilay.rst``). No trunk may cross
the units, which use metal3 and metal4 throughout. The integrator draws its
own array from the same parameters with its nets on the buses
(``doc/sc_integrator.rst``).

Ports
-----

Each port is a 0.5 um metal2 label at the left end of its bus. The heights are
those of the label centres above the cell's lower edge.

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - port
     - height
     - plate
   * - ``cout_bottom``
     - 6.35 um
     - bottom plates of Cout, to ``out``
   * - ``cin_bottom``
     - 5.35 um
     - bottom plates of Cin, to the input switches S1 and S3
   * - ``cs_bottom``
     - 4.35 um
     - bottom plates of CS, to ``out``
   * - ``dummy``
     - 3.35 um
     - both plates of every dummy, to be tied to a quiet net such as ``vss``
   * - ``cout_top``
     - 2.35 um
     - top plates of Cout, the virtual ground (``inn`` of the OTA)
   * - ``cin_top``
     - 1.35 um
     - top plates of Cin, to the switches S2 and S4
   * - ``cs_top``
     - 0.35 um
     - top plates of CS, to its switch

The bus of ``cout_top`` lies between the ``dummy`` bus and that of
``cin_top``, which both sit near ``vcm`` or ground, rather than beside a
bottom plate.

Capacitance
-----------

The unit's capacitance follows from the kit's model of
``sky130_fd_pr__cap_mim_m3_1`` in the combined model library, which the
sign-off simulations use. It takes 2 fF/um2 over the capm grown by 0.15 um in
each direction, (w + 0.15 um)(l + 0.15 um). For w = l = 11 um that is 242 fF
of area, 6.6 fF from the 44 um of edge (0.15 fF/um) and 0.05 fF at the
corners, 248.65 fF per unit. The kit's ngspice model library writes the same
unit as 2 fF/um2 plus 0.19 fF/um of edge on a capm narrowed by 0.025 um in
each dimension, which gives 249.2 fF.

The extracted figures come from ``signoff extract signoff/sc_integrator.toml
caparray`` on 2026-12-25 at commit ccaa4ca, measured with
``tclsh benches/caparray_ratio.tcl build/extracted/caparray.spice`` at the tt
corner. The script drives each port at 1 MHz in turn with every other port and
the substrate held at 0 V, and takes each capacitor as the charge that
reaches one plate from the other. The pex netlist of ``signoff run`` (``--only
drc,lvs,pex`` on the same date and commit) gave the same figures.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - figure
     - hand calculation
     - extracted
     - difference
   * - Cin
     - 497.29 fF
     - 503.28 fF
     - +1.20%
   * - Cout
     - 1989.16 fF
     - 2009.80 fF
     - +1.04%
   * - CS
     - 497.29 fF
     - 503.39 fF
     - +1.23%
   * - Cout/Cin
     - 4.000
     - 3.9934
     - -0.16%

The extracted capacitors carry 2.6 fF to 3.1 fF of wiring per unit between
their own plates. Part of it is the metal4 contact pad and stub over the
unit's own capm, which Magic's extraction counts as metal4 over metal3
because its plane order does not let the capm shield the two. The 2 um
contact keeps this small. A trial extraction on the same date of a variant
whose contacts covered the capm less 0.08 um, which was not committed, gave
about 11.9 fF per unit. The rest lies between the metal3 and metal4 tracks of
a capacitor, which run side by side. Cin and CS have a pair of tracks for each
unit while Cout's units share theirs, so Cin gains slightly more per unit
and the ratio falls 0.16% below 4.

Parasitics
----------

Each plate's capacitance to everything except its own other plate, from the
same run:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - capacitor
     - top plate
     - bottom plate
   * - Cin
     - 20.95 fF
     - 24.49 fF
   * - Cout
     - 24.49 fF
     - 44.67 fF
   * - CS
     - 18.13 fF
     - 24.28 fF

Of the 24.49 fF on ``cout_top``, 7.88 fF is to ``cin_top``, 3.47 fF to
``cs_top`` and 0.63 fF to ``cin_bottom``. The last moves charge onto Cout in
proportion to the input, as a capacitor of 0.12% of Cin would. The coupling to
``cin_top`` carries almost no charge, because S4 joins the two nodes in the
transfer phase and both sit at ``vcm`` in the sampling phase. The coupling to
``cs_top`` adds to Cout while CS's switch is open and its top follows
``out``. These couplings come mostly from the metal4 tracks, which run side
by side in the channels at 0.8 um, and from the adjacent buses.

The tests in ``tests/tcl/caparray_ratio.test`` compare the extracted run with
the hand calculation (3% on each capacitor, 1% on the ratio), which catches a
factor of 2 or swapped capacitors, and check the measurement on netlists of
known capacitors and on missing and garbled netlists.

Not run
-------

The figures are at the tt corner only. The cap corners of the kit move the
area capacitance of every unit alike, so they move the ratio only through the
wiring, which was not simulated. Mismatch between units was not simulated
either.
