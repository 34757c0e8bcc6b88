anilay
======

anilay is a Tcl package that draws SKY130 3.3 V transistor cells and MiM
capacitor arrays in Magic with Magic's own device layers (``mvndiff``,
``mvnfet``, ``mvpdiff``, ``mvpfet``, ``mimcap``, their contacts and taps)
and places them into a block. It calls none of the kit's device generators.
The generators draw a finger row (``device_row``), a differential pair
(``diffpair``), a current mirror (``mirror``), a tap ring around a box or
around another cell (``guard_ring``), a transmission gate with its inverter
(``tgate``) and an array of MiM units in common centroid (``caparray``).
Eight placement procedures build a block from those cells:
``rows_by_size`` makes rows of single devices, ``block`` loads a block that
an earlier layout script wrote so that another block can place it,
``place_rows`` places the cells in rows, ``trunks`` runs metal3 trunks over
them, ``stack`` and
``channel`` place cells in one column with the trunks in a channel beside
it, ``supply_labels`` labels the supplies and ``write_layout`` saves the
cells and writes the GDS.

The package runs inside Magic, started in batch mode with the kit's rc file
(``magic -dnull -noconsole -rcfile
$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc``). A layout script loads
it with::

    lappend auto_path /path/to/anilay
    package require anilay

The fourteen procedures are called as ``anilay::NAME`` with options in pairs
(``-width 2``). An unknown option is refused with the list of known ones, and
a required option that is missing is refused by name.

Units
-----

Every length at the interface is in um, in the options and in the returned
dicts. Inside the package lengths are whole numbers of Magic's internal unit,
which is 0.005 um with the sky130A technology (200 units per um). A length
that is not on the 0.005 um grid is refused, never rounded. While a cell is
drawn, Magic's ``units`` and ``snap`` are set to internal and are restored
afterwards.

The rule values (minimum width and length, contact sizes, track and trunk
pitches, ring clearances) are kept in ``anilay/rules.tcl``, each with the
name of the DRC rule it comes from where there is one.

Drawing
-------

A generator checks every option before anything is drawn. The shapes, labels
and subcell instances are planned first and drawn into a new cell in one step
at the end, so a refused call leaves no cell behind. ``rows_by_size`` draws
one row after another and deletes the rows it has drawn when a later row is
refused. A cell name must be a word
of letters, digits and underscores and must not name a cell that already
exists. The generators make cells in Magic's memory only. ``write_layout``
saves them.

The plan of a block is kept between ``stack``, ``channel``,
``supply_labels`` and ``write_layout``. Every generator starts a new plan, so
all cells must be generated before ``stack`` is called. A generator called
after ``stack`` discards the placed instances and trunks.

Device cells
------------

``device_row``, ``diffpair`` and ``mirror`` draw device cells of one kind
(``nfet`` for ``sky130_fd_pr__nfet_g5v0d10v5``, ``pfet`` for
``sky130_fd_pr__pfet_g5v0d10v5``). A row holds fingers of one width and one
length on shared diffusion, with a contacted source or drain strip between
every two gates and a diffusion break (``|`` in a finger sequence) where two
islands meet. The finger pitch is the gate length plus 0.29 um.

Every gate has a poly contact above the diffusion and rises on metal1 to a
metal2 gate track above the row. Past the 0.13 um end cap (poly.8) the gate
head narrows to 0.33 um, the width of the poly contact with its 0.08 um
enclosure (licon.8a), which keeps the poly area of the head small. Every strip
falls on metal1 to a metal2 strip track below the row. The tracks are 0.32 um
wide at a pitch of 1 um, and the centre of the first lies 0.65 um from the
diffusion edge. Gate tracks follow the order of the fingers. Strip tracks come
in the order drains, sources, rail, so that the drains take the shortest
risers. Each track becomes a metal2 bus that starts at its first via and runs
right to 0.07 um inside the ring's outer edge, where ``channel`` picks it up,
or with ``-bus_ends vias`` ends just past its last via. The 0.07 um keeps
met2.2 between the buses of abutting cells. In a cell
without a ring the buses run to the cell's right edge, and a bus that starts
less than its label's width (0.32 um) from that edge runs on to the end of
its label.

The strips of a net that also has a gate track, such as the drain of a diode,
rise on metal1 past the gate heads to that gate track and take no strip track
of their own, so a diode's node has one bus and no join column. This needs a
gate length of at least 0.57 um, at which such a riser keeps met1.2 (0.14 um)
from the gate risers beside it. At shorter lengths the strips fall to a strip
track as usual. A net that has two tracks in one cell (a diode shorter than
0.57 um, the source and the gates of a two-row pair, or the rail of a cell
without a ring) is joined by a metal1 join column to the right of the rows.

The cell is enclosed in a guard ring of the ``guard_ring`` kind (p+ tap for
nfets, n+ tap in an nwell for pfets) on the rail, and the rail buses are tied
to both sides of the ring.

Each bus is labelled as a port on metal2 at its left end. The rail is
labelled on metal1 at the lower-left corner of the ring, or on its bus when
the cell has no ring. The cell's origin is the lower-left corner of its
bounding box.

The three generators share these options:

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - option
     - default
     - meaning
   * - ``-name``
     - required
     - name of the new cell
   * - ``-kind``
     - ``nfet``
     - ``nfet`` or ``pfet``
   * - ``-width``
     - required
     - width of one finger in um, at least 0.42 (diff/tap.2)
   * - ``-length``
     - required
     - gate length in um, at least 0.5 (poly.13)
   * - ``-rail``
     - ``vss`` for nfets, ``vdd`` for pfets
     - gate net of the dummies, and net of the ring
   * - ``-dummies``
     - 1
     - dummy fingers at each end of each island, 0 or more
   * - ``-ring``
     - 1
     - draw the guard ring (boolean)
   * - ``-clearance``
     - 0.4
     - space in um from the cell's content to the ring's inner edge, at
       least 0.37 for nfets (diff/tap.15b) and 0.27 for pfets (diff/tap.3)
   * - ``-bus_ends``
     - ``ring``
     - ``ring`` runs every bus to 0.07 um inside the ring's outer edge, where
       ``channel`` picks it up. ``vias`` ends each bus 0.03 um past its last
       via, so that ``trunks`` extends it only as far as its trunk. Rail
       buses, which are tied to both sides of the ring, run across in both
       cases

They return a dict with these keys:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - key
     - value
   * - ``cell``
     - cell name
   * - ``kind``
     - ``nfet`` or ``pfet``
   * - ``width``, ``length``
     - finger width and gate length
   * - ``pitch``
     - finger pitch
   * - ``bbox``
     - bounding box ``{x0 y0 x1 y1}``, with x0 and y0 at 0
   * - ``ports``
     - for each labelled net, ``{x y layer}`` of the label's centre
   * - ``rail``
     - rail net
   * - ``devices``
     - for each device label, its ``gate``, ``drain`` and ``source`` nets,
       its finger count ``fingers`` and the ``centroid {x y}`` of its gates
   * - ``fingers``
     - one ``{label x y row}`` per active finger, at the gate's centre, with
       the row's index from 0
   * - ``dummies``
     - one ``{x y}`` per dummy finger
   * - ``buses``
     - for each net, a list of ``{metal2 y start end width}``, one per
       track, lowest first
   * - ``rows``
     - one ``{slots diff}`` per row, with the row's slots and its diffusion
       box ``{x0 y0 x1 y1}``
   * - ``sequence``
     - one list of slots per row (device labels, ``dummy`` and ``|``)
   * - ``ring``
     - present when the ring is drawn: ``net``, the ``inner`` and ``outer``
       edges of the tap as boxes, and ``nwell`` for a pfet ring

Dummies
-------

Dummy fingers sit at both ends of every island, on the island's diffusion at
the finger pitch, so every active finger has a gate of its own length at the
finger pitch on both sides. A dummy's gate is on the rail, and both of its
strips are on the net of the end strip that it shares with the island. Where
that strip is the rail, the dummy's gate is tied on local interconnect to its
outer strip and the dummy has every terminal on the rail. Otherwise its gate
rises to a rail gate track, the last gate track of the row, which is tied to
both sides of the ring. The finger-order solver prefers the rail, then a
source, on the end strips of every island, to keep dummies on the rail.

A dummy with every terminal on the rail is dropped by LVS as a shorted
device, and the schematic leaves it out. A dummy on any other net is an off
transistor with its source and drain on that net, and the schematic must
list it, with the finger size of the island and its own finger count
(``XMd tail vss tail vss sky130_fd_pr__nfet_g5v0d10v5 w={pair_w*4}
l={pair_l} nf=4``). ``blocks/check_params.tcl`` accepts that form.

A dummy adds to the net of the strip that it shares one strip of diffusion
(0.29 um by the finger width W), 0.58 um of field-edge perimeter and 2 W of
gate-edge perimeter, because the shared strip moves inside the island and
the outer strip takes the island's edge. The dummy's gate also overlaps both
strips. With the kit's typical models at zero bias this is about
0.97 W + 0.05 fF for an nfet (cjs 0.85 fF/um², cjsws 0.085 fF/um, cjswgs
0.054 fF/um, cgdo 0.31 fF/um) and 0.91 W + 0.06 fF for a pfet (0.78 fF/um²,
0.099 fF/um, 0.146 fF/um, 0.20 fF/um), with W in um. About two thirds of it
is the gate overlap to the rail. Reverse bias on the junction lowers the
rest.

device_row
----------

``anilay::device_row`` draws one row of fingers of one or more devices. A
single device is given by ``-fingers``. Several devices are given by
``-devices`` and placed in the order of ``-sequence``. Two neighbouring
fingers of different devices share the strip between them, which must be the
source of both. A sequence that cannot meet this is refused with the two
fingers named, so a break (``|``) must be put between such devices. For each
island the finger-order solver picks the orientation that puts the rail, or
else a source, on the island's end strips.

.. list-table::
   :header-rows: 1
   :widths: 14 30 56

   * - option
     - default
     - meaning
   * - ``-fingers``
     - 0
     - fingers of a single device, given instead of ``-sequence``
   * - ``-sequence``
     - empty
     - finger order as device labels, with ``|`` for a diffusion break
   * - ``-devices``
     - ``M {gate g drain d source s}``
     - dict of device labels, each with exactly ``gate``, ``drain`` and
       ``source`` nets, drain and source different

Exactly one of ``-fingers`` and ``-sequence`` must be given. ``-fingers``
needs a single device. Every device must have a finger in the sequence, a
sequence must neither start nor end with a break nor hold two breaks
together, and ``dummy`` and ``|`` cannot be device labels. The shared options
and the returned dict are those of the device cells above.

diffpair
--------

``anilay::diffpair`` draws two devices, A and B, on one source in common
centroid. The fingers follow ABBA order in units of two fingers where the
finger count allows it (a multiple of four fingers per device), and in units
of one otherwise. Units of two put the source on both ends of every row, so
the dummies share the source. Units of one put a drain at the ends: with two
fingers per device in one row (``A B B A``) both dummies sit on A's drain.

With one row every riser reaches the farthest track, and every bus but the
rail's starts at the first via of any of them, so both devices get wires of
equal length.

With two rows the lower row starts with A and the upper row with B (``A A B
B`` below ``B B A A`` for four fingers per device), so that the rows are
cross-coupled. The rows face each other. The lower row is drawn flipped with
its gate heads down, and the strips of both rows reach the space between the
rows. The gate tracks lie outside, below the lower row and above the upper
row, in mirrored orders so that A and B get equal wires, with a rail gate
track for the dummies outermost on each side. From the bottom, the space
between the rows holds the lower row's source track, B's drain track, a spare
track, A's drain track and the upper row's source track. The risers of both
rows land on the same two drain tracks, so each drain has one bus and no join
column, and the two drain buses start at the same via. The spare track keeps
the drain buses 2 um apart, so that the trunks of the two drains can share a
column of ``channel`` when B's drain leaves downward and A's drain upward. The
source also has a track of its own below the lower row's gate tracks, where a
trunk from below reaches it without passing the gate buses. Join columns tie
the three source tracks and the gate tracks of both rows.

In a column where the lower row has A's drain and the upper row has B's drain,
the two risers would overlap between the drain tracks. The upper row is
therefore moved right by the fewest strip pitches that avoid such a column.
This is one pitch with units of two, and one pitch more than the dummies at
each end with units of one. Every finger of the upper row moves by the same
amount, so the centroids of A and B still coincide. Where both rows have the
same drain in one column, their two risers merge into one column 0.32 um
shorter than the two. With units of one B's drain has one or two such columns
more than A's, and its metal1 is shorter by as much.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - option
     - default
     - meaning
   * - ``-fingers``
     - 2
     - fingers per device, an even count
   * - ``-rows``
     - 1
     - 1 or 2
   * - ``-gates``
     - ``ga gb``
     - gate nets of A and B
   * - ``-drains``
     - ``da db``
     - drain nets of A and B
   * - ``-source``
     - ``s``
     - common source net

The two gates, the two drains and the source must be five different nets,
none of them the rail. The device labels in the returned dict are ``A`` and
``B``.

mirror
------

``anilay::mirror`` draws a reference device R and one or more outputs O1,
O2 and so on, all on one gate and one source, with whole-number finger
ratios. The finger order is a palindrome with the reference next to the
centre and the outputs outward, so that the centroids coincide. At most one
device may have an odd finger count, and it takes the centre. A run of odd length inside
the row cannot have the source on both ends, so it gets a diffusion break on
each side, and each of the three islands gets its dummies. With ``-fingers 1
-ratio 8`` the row is ``D O1 O1 O1 O1 D | D R D | D O1 O1 O1 O1 D``, where D
is a dummy. With two fingers on each device (``O1 R R O1``) the dummies sit
on the output's drain. Even runs on both ends (``O1 O1 R R O1 O1`` for a
ratio of 2) put the source at the ends, so the dummies are on the rail.

.. list-table::
   :header-rows: 1
   :widths: 14 28 58

   * - option
     - default
     - meaning
   * - ``-fingers``
     - 1
     - fingers of the reference
   * - ``-ratio``
     - 1
     - one ratio b per output. Each output has b times the reference's
       fingers, which must be a whole number
   * - ``-gate``
     - ``g``
     - common gate net
   * - ``-reference``
     - the gate net
     - drain of the reference. The default makes the reference a diode,
       whose drain strips rise to the gate track
   * - ``-outputs``
     - ``out`` for one ratio, ``out1``, ``out2`` and so on for several
     - drain nets of the outputs, one per ratio
   * - ``-source``
     - the rail
     - common source net

The reference drain, the output drains and the source must all differ, and
the gate may be neither an output nor the source.

guard_ring
----------

``anilay::guard_ring`` draws a closed tap ring in a cell of its own, either
around a box or around a cell that a generator drew without a ring. The tap,
its local interconnect and its metal1 strap are drawn full width on all four
sides, with tap contacts and mcons inset by 0.12 um (licon.7). A pfet ring
lies in an nwell that reaches 0.33 um beyond its outer edge (diff/tap.19).
The ring's net is labelled on metal1 at its lower-left corner.

With ``-box`` the ring is drawn where the box puts it, with no shift to the
origin.

With ``-around`` the given cell is placed in the new cell as an instance, and
the ring encloses the cell's bounding box at the clearance. The instance is
placed so that the lower-left corner of the ring's outer edge, or of the
nwell of a pfet ring, is at the origin. The ring is the body connection of
the enclosed devices: the p-substrate of nfets is tied to the p+ tap, and the
nwell of pfets merges with the ring's nwell. Every port of the enclosed cell
is labelled again in the new cell, on a 0.32 um square of the port's layer
over the enclosed label, because the ports must be on metal in the top cell.
A port on the ring's net is not labelled again. Each of its buses is
extended on metal2 across the ring's right side and lands on the strap there
with a via1, as in a device cell with a ring of its own, so that the rail is
joined to the ring by metal and carries one label. A device cell drawn with
``-ring 0 -dummies 0`` has a rail net only where one of its devices has a
terminal on the rail.

.. list-table::
   :header-rows: 1
   :widths: 14 22 64

   * - option
     - default
     - meaning
   * - ``-name``
     - required
     - name of the new cell
   * - ``-kind``
     - required
     - ``nfet`` for a p+ tap ring in the substrate, ``pfet`` for an n+ tap
       ring in an nwell
   * - ``-box``
     - none
     - the enclosed box ``{x0 y0 x1 y1}`` in um
   * - ``-around``
     - none
     - the dict that a generator returned for the cell to enclose
   * - ``-clearance``
     - 0.4
     - space from the box or the enclosed cell's bounding box to the ring's
       inner edge, at least 0.37 for nfets and 0.27 for pfets
   * - ``-width``
     - 0.41
     - tap width, at least 0.41 (a contact with 0.12 of tap each side)
   * - ``-net``
     - ``vss`` for nfets, ``vdd`` for pfets
     - net of the ring's label

One of ``-box`` and ``-around`` must be given, and not both. The enclosed
cell must still exist in Magic, must be of the ring's kind and must not have
a ring of its own. A port of the enclosed cell on the ring's net must have a
bus in the cell's dict, or the call is refused.

The returned dict holds ``cell``, ``kind``, ``bbox``, ``box``, ``ports``,
``net``, the ``inner`` and ``outer`` edges of the tap as boxes, and ``nwell``
for a pfet ring. With ``-box`` the ``box`` is the one given. With
``-around`` it is the enclosed cell's bounding box as placed, ``around``
names the enclosed cell, and ``ports`` holds the ring's net and every port
labelled again. The dict has no ``ring`` or ``buses`` key, so ``stack``,
``channel``, ``place_rows`` and ``trunks`` do not take a ring cell.

tgate
-----

``anilay::tgate`` draws a 3.3 V transmission gate: an nfet and a pfet in
parallel between two terminals, closed while the control input is high, with
a local inverter that makes the pfet's gate from the control input. The gate
is made of three cells. ``NAME_nfet`` holds the nfet switch and the
inverter's nfet in a p+ tap ring on ``vss``, and ``NAME_pfet`` holds the pfet
switch and the inverter's pfet in an n+ tap ring on ``vdd``. The top cell
``NAME`` places the pfet cell above the nfet cell with the well gap of
``stack`` (0.5 um), both rings right-aligned.

In each half the inverter's device lies in a flipped row below the switch
row, so that the strip tracks of both rows meet between them and the gate
tracks lie outside. Each row has its own width and length, and neither has
dummies. The two terminals, the control and the complement each get a
metal1 column to the right of both rings, 0.4 um from the rings' outer edge
at a pitch of 1 um, and every metal2 bus of the net in either half runs on
across the ring to its column and drops to it with a via1. The columns join
the control's gate tracks of both rows and the complement's drain and gate
tracks, so the halves need no join columns of their own.

The terminals and the control are labelled on metal1 at the top of their
columns, and ``vss`` and ``vdd`` on the lower-left corners of the nfet and
pfet rings. The complement is labelled only in the halves. The rail bus of
each half is listed among the tgate's buses, so that ``trunks`` can tie the
rings of a block's switches to its supplies.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - option
     - default
     - meaning
   * - ``-name``
     - required
     - name of the top cell. ``NAME_nfet`` and ``NAME_pfet`` must not exist
       either
   * - ``-width``
     - required
     - finger width of the nfet switch in um
   * - ``-pfet_width``
     - twice ``-width``
     - finger width of the pfet switch
   * - ``-length``
     - 0.5
     - gate length of both switch devices
   * - ``-fingers``
     - 1
     - fingers of each switch device
   * - ``-inverter_width``
     - 0.5
     - width of the inverter's nfet
   * - ``-inverter_pfet_width``
     - twice ``-inverter_width``
     - width of the inverter's pfet
   * - ``-inverter_length``
     - 1
     - gate length of both inverter devices. The integrator draws its
       switches' inverters at 1 um or more, where an nfet leaks about 30
       times less than at 0.5 um
   * - ``-terminals``
     - ``a b``
     - the two switched nets, drain and source of both switch devices
   * - ``-control``
     - ``ctl``
     - control input, high to close
   * - ``-complement``
     - ``ctlb``
     - the inverter's output, the pfet switch's gate
   * - ``-clearance``
     - 0.4
     - space from each half's content to its ring, at least 0.37

Every width must be at least 0.42 um and every length at least 0.5 um. The
two terminals, the control and the complement must be four different nets,
neither of them ``vdd`` or ``vss``. A refused call leaves none of the three
cells.

The returned dict holds ``cell``, ``kind`` (``tgate``), ``bbox``, ``ports``,
``terminals``, ``control``, ``complement``, ``cells`` (the names of the
``nfet`` and ``pfet`` halves), ``rings`` (for each half its ``net`` and the
``inner`` and ``outer`` edges of its tap, and ``nwell`` for the pfet half,
as placed in the top cell), ``columns`` (the x of each net's column) and
``buses`` (for each net the metal2 runs from the halves to its column, and
for ``vss`` and ``vdd`` the rail buses of the halves, as ``{metal2 y start
end width}``), with the sizes given.

caparray
--------

``anilay::caparray`` draws an array of equal square MiM units
(``sky130_fd_pr__cap_mim_m3_1``) and assigns them to named capacitors in
common-centroid order, with rings of dummy units around them. Each unit is a
``mimcap`` square on a metal3 bottom plate that encloses it by 0.14 um
(capm.3). Its top plate is contacted by a ``mimcc`` square of 2 um at its
centre (smaller on units under 2.16 um) under a metal4 pad. The units are
placed in a grid with one spacing between capm edges in both directions,
which must be at least 1.48 um, because metal3 other than a unit's own plate
must keep 1.34 um from its capm (capm.11 in Magic's rules) and each plate
reaches 0.14 um beyond its capm (capm.2b asks 1.2 um between bottom plates).

Order
~~~~~

The positions of the active array are taken in pairs mirrored through its
centre, nearest the centre first. Of two pairs equally near, the one whose
lower position comes first, row by row from the bottom, is taken first. The
capacitors take pairs in the order of their unit counts, smallest first, and
in the order of ``-units`` where counts are equal. A capacitor with an odd
count also takes the centre unit, so an odd count needs an odd number of rows
and of columns, and only one capacitor can have one. Every capacitor's
centroid then lies on the array's centre. With ``-units {cout 8 cin 2 cs 2}``
on 3 rows of 4 the order is, top row first::

    cout cout cs   cout
    cout cin  cin  cout
    cout cs   cout cout

Wiring
~~~~~~

Units are joined by tracks in vertical channels between the columns, never
by metal over another unit, so the top-plate wiring of one capacitor stays
1.34 um or more from the capm of every other unit. Columns share a channel in
pairs. With an odd number of columns the middle one has a channel on each
side, and the lower half of its rows, rounded down, use the left one. A
column left over at an edge has a channel on its outer side. The set of
channels is mirrored through the centre and every channel has the width of
the busiest, so the columns keep the array's symmetry. Units of one capacitor in
consecutive rows on one side of a channel share a pair of tracks, a metal3
track for the bottom plates beside a metal4 track for the top plates, 0.4 um
wide at a pitch of 1.2 um. Each unit reaches its tracks with a metal3 stub
from its plate a quarter of the unit's height above its bottom edge and a
metal4 stub from its contact at its centre line. The lowest pair of tracks
lies outermost, so no stub crosses a track of its own layer, and the
outermost metal3 track keeps 1.34 um from the capm.

The tracks run down past the lowest row to metal2 buses, 0.5 um wide at a
pitch of 1 um, the first 1.34 um below the lowest capm. From the top the
buses carry the bottom-plate nets in the order of ``-units``, then the dummy
net, then the top-plate nets in the order of ``-units``. A metal3 track lands
on its bus with a via2, and a metal4 track with a via3 stacked on a via2 on a
metal3 pad. The bottom-plate tracks end above the top-plate buses, so those
pads meet no metal3 track. Each bus runs from its farthest via to the edge
given by ``-side``, where its net is labelled as a port on metal2. The order
of ``-units`` therefore places the first capacitor's top-plate bus next to the
dummy bus, which suits a virtual ground.

Dummies
~~~~~~~

The dummy units have the same plates and contacts as the active ones. Their
plates are joined on metal3 and metal4 by 0.4 um bridges between neighbours,
except across a channel below the top dummy rows, where the tracks pass. Each
joined piece reaches the lowest row, and its leftmost unit there drops a
metal3 stub to the dummy bus and ties its metal4 to that stub with a via3
0.3 um below its capm. Both plates of every dummy are on the dummy net, so
the dummies extract as shorted capacitors, which LVS drops. The schematic
lists only the active units.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - option
     - default
     - meaning
   * - ``-name``
     - required
     - name of the new cell
   * - ``-units``
     - required
     - capacitor names with their unit counts, such as ``{cout 8 cin 2 cs 2}``
   * - ``-rows``, ``-columns``
     - required
     - rows and columns of active units, whose product must equal the sum of
       the counts
   * - ``-size``
     - required
     - capm side of a unit in um, at least 1.0 (capm.1). The contact needs
       0.48 um (0.32 um of ``mimcc`` and 0.08 um of capm around it), so capm.1
       governs
   * - ``-spacing``
     - 1.48
     - capm edge to capm edge in um, at least 1.48
   * - ``-nets``
     - ``NAME_top`` and ``NAME_bottom``
     - for each capacitor that does not take the defaults, ``{top NET bottom
       NET}``
   * - ``-dummies``
     - 1
     - rings of dummy units, 0 or more
   * - ``-dummy_net``
     - ``dummy``
     - net of both plates of every dummy
   * - ``-side``
     - ``left``
     - ``left`` or ``right``, the edge where the buses end

The call is refused, and no cell is made, when the counts do not fill the
array, when a capacitor has no units or a count that is not a whole number,
when a capacitor is named twice, when more capacitors have odd counts than
the array can centre, when the size or the spacing is under its minimum or
off the grid, when a capacitor has one net on both plates, when a net is a
top plate of one capacitor and a bottom plate of another, when the dummy net
is also a plate, or when ``-nets`` names a capacitor that has no units. The
usual checks of the name, the options and the nets apply. Capacitors may
share a bottom-plate net or a top-plate net.

The returned dict has these keys:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - key
     - value
   * - ``cell``
     - cell name
   * - ``kind``
     - ``mim``
   * - ``bbox``
     - bounding box ``{x0 y0 x1 y1}``, with x0 and y0 at 0
   * - ``ports``
     - for each net, ``{x y metal2}`` of its label's centre at the side edge
   * - ``buses``
     - for each net, one ``{metal2 y start end width}``, where its wire
       leaves the array
   * - ``side``, ``size``, ``spacing``, ``rows``, ``columns``
     - as given
   * - ``order``
     - capacitor names of the active units, one list per row, bottom row
       first
   * - ``centre``
     - ``{x y}`` of the active array's centre
   * - ``capacitors``
     - for each capacitor, its ``units``, its ``top`` and ``bottom`` nets,
       the ``positions`` of its units' capm centres and their ``centroid``
   * - ``dummies``
     - one ``{x y}`` per dummy unit
   * - ``dummy_net``
     - present when there are dummies
   * - ``strip``
     - the bus strip below the units: ``top``, the highest y that a metal3
       trunk from below may reach (1.34 um under the lowest capm, capm.11),
       and ``keepout``, the array's own metal3 in the strip as ``{x0 y0 x1
       y1}`` boxes

rows_by_size
------------

``anilay::rows_by_size`` draws single devices of one kind, such as the
switches and pull-downs of a power-down path, as rows of ``device_row``. The
devices are grouped by width and length, in the order in which each size
first appears, and each size becomes one row with ``device_row``'s defaults
for the rail, the ring and the clearance, and with no dummies unless
``-dummies`` asks for them, because these devices are not matched. Within a
row the devices on one source net share an island in pairs, the first device's fingers followed
by the second's. Every other device gets an island of its own.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - option
     - default
     - meaning
   * - ``-prefix``
     - required
     - the rows are named ``PREFIX_0``, ``PREFIX_1`` and so on
   * - ``-kind``
     - required
     - ``nfet`` or ``pfet``
   * - ``-devices``
     - required
     - label and device pairs. Each device is a dict of exactly ``width``,
       ``length``, ``fingers``, ``gate``, ``drain`` and ``source``
   * - ``-dummies``
     - 0
     - dummy fingers at each end of each island
   * - ``-bus_ends``
     - ``ring``
     - passed to ``device_row``

A label given twice is refused. The result is a list of ``device_row``
dicts, one per row, in the order of the sizes.

stack
-----

``anilay::stack`` starts the plan of a new top cell and places the given
cells in it as instances, from bottom to top, right-aligned on the outer
right edges of their rings. Two cells of one kind are placed with their rings
abutting outer edge to outer edge, so that their taps and straps merge and
pfet cells share their nwell. Where the kind changes, the next cell's
bounding box is placed ``-gap`` above the previous one's. Above an nfet cell
the bounding box of a pfet cell is its nwell.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - option
     - default
     - meaning
   * - ``-cells``
     - required
     - cell dicts from the generators, bottom first. Every cell must have a
       ring and must still exist in Magic
   * - ``-gap``
     - 0.5
     - space in um between cells of different kind, at least 0.5. The
       default keeps diff/tap.20 (0.76 um from an n tap to a p tap) with the
       0.33 um of nwell beyond the n tap

The result is a list with one dict per cell, in the order given: ``cell``
(the generator's dict) and the instance offset ``x`` and ``y``.

channel
-------

``anilay::channel`` draws one metal3 trunk per listed net to the right of the
stack, in the order given, from the cells outward. The trunks are 0.4 um wide
at a pitch of 1.6 um, and the first trunk's left edge is 1 um from the
rightmost cell. In every placed cell that has a bus of a listed net, the
lowest bus of that net is extended on metal2 from 0.2 um inside its end to
the trunk and lands there on a via2. Only one bus per cell is picked up,
which is enough because the device cells join every track of a net inside
the cell (the rail's tracks through the ring). With ``-taps nearest`` each
cell instead gives the bus that keeps the trunk shortest, for example the
upper source bus of a two-row pair when the net's other cells lie above it. A
trunk runs from its lowest to its highest via. The trunk of a
port net runs up to the top of the stack and is labelled there on metal3.
Nets that are not listed get no trunk. A rail is carried by the rings and
needs a trunk only where cells of its kind do not abut, as in two
nwells that a cell of the other kind separates.

Nets given as one braced group in ``-nets`` share a column, one above the
other, so that short trunks at different heights all stay near the cells.
Their trunks must keep 1.2 um apart, the space between two neighbouring
columns, or the call is refused.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - option
     - default
     - meaning
   * - ``-placed``
     - required
     - the list that ``stack`` returned
   * - ``-nets``
     - required
     - trunk columns, in order from the cells outward. A column is a net or
       a braced group of nets, and each net is named once
   * - ``-ports``
     - empty
     - nets whose trunks carry a port label at the top of the stack. Each
       must also be in ``-nets``
   * - ``-taps``
     - ``lowest``
     - which bus of a net each cell connects to its trunk, ``lowest`` or
       ``nearest``

A listed net that has no bus in any cell is refused. The result is a dict
with one entry per net: the trunk's centre ``x``, its ``span {y0 y1}`` and
``taps``, the number of cells connected to it.

place_rows
----------

``anilay::place_rows`` starts the plan of a new top cell and places the
given cells in rows, each row a list of cells from left to right, the rows
from bottom to top. A row starts at its ``-shifts`` entry. Two neighbouring
cells of one kind abut at the outer edges of their rings, so that their taps
and straps merge. Between an nfet cell and a pfet cell the bounding boxes
(the nwell of the pfet cell) are 0.5 um apart, as in ``stack``, and a cell
without a ring, such as the capacitor array or a block loaded by ``block``,
keeps 1 um from its neighbours. A block keeps the nwell of its own pfet cells,
so a pfet cell beside it must be shifted 2 um clear of it (nwell.8).

The rings of one row share their bottom edge. Each row is placed as low as
it can go, no lower than the row below, with every cell clear of every cell
below it whose bounding box comes within the spacing in x. Cells of one kind
abut there too, ring on ring. The nwells of the pfet cells of a row are
padded to the row's lowest and highest nwell edges, so that pfet cells of
different heights leave no notch between them (design review R24). Where
the nwell of a pfet cell lies less than 2 um (nwell.8) above the nwell of a
pfet cell in a lower row, as when a cell of the other kind in the lower row
lifts the row, the gap between the two is filled with nwell over the width
that both share.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - option
     - default
     - meaning
   * - ``-rows``
     - required
     - rows of cell dicts from the generators, bottom row first. A
       transistor cell must have a ring, and every cell must still exist in
       Magic
   * - ``-shifts``
     - 0 for every row
     - x of each row's first cell's left edge in um, one a row

An empty row, a cell placed twice, a cell that no longer exists and a
transistor cell without a ring are refused. The result is a list with one
dict per cell: ``cell`` (the generator's dict), the instance offset ``x``
and ``y``, and the ``row`` and ``column`` indices.

trunks
------

``anilay::trunks`` draws vertical metal3 trunks over the cells that
``place_rows`` placed. A ``-nets`` entry is either a net, whose one trunk
taps every cell that has a bus or pin of the net, or a braced list of a net
and the cells that this trunk taps. A net may have several such trunks.
Trunks of one net that tap one cell in common join through that cell's bus.
A net with more than one trunk also gets a metal4 strap that joins all of
them with via3, at the middle height of their taps, or the nearest height
that keeps 0.8 um from every other strap over the same x and 0.4 um from
every block and capacitor array.

Each trunk lies at an x over every cell it taps, at least 0.32 um (the bus
end and half a via2 landing) inside each cell's ring, nearest to the middle
of the range where the tapped buses overlap. Trunks whose vertical spans
come within 0.4 um of each other keep 0.8 um between centres, and the
trunks with the narrowest choice of x are placed first. In each tapped cell
the lowest bus of the net gets a metal2 landing and a via2 under the trunk.
A bus that ends short of the trunk is extended on metal2 along its own track
to the trunk and no further, so a bus drawn with ``-bus_ends vias`` ends at
the trunk that taps it. A trunk runs from its lowest tap to its highest
tap, or to its strap, and is at least 0.8 um long (met3.6). The first listed
trunk of a port net runs on to the top or the bottom edge of the block
(``-port_edge``) and carries the port label there on metal3.

Two kinds of cell use metal3 or metal4 and are tapped in their own way. A
block's pin is met by a trunk at exactly the pin's x, which ends on the
block's top edge with 0.4 um of overlap on the pin's own trunk. A capacitor
array's bus is tapped from below inside its bus strip: the trunk lies over
the bus, ends at the bus, stays under the strip's top and keeps 0.4 um from
the array's own metal3 there.

A trunk crosses the buses of other nets on metal3 without a via, which
couples it to them. It must not run over a cell that uses metal3 or metal4
(a cell of kind other than ``nfet``, ``pfet`` and ``tgate``) beyond the pin
it ends on or the array's bus strip, and such an arrangement is refused.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - option
     - default
     - meaning
   * - ``-placed``
     - required
     - the list that ``place_rows`` returned
   * - ``-nets``
     - required
     - trunks, each a net or a net followed by the cells it taps
   * - ``-ports``
     - empty
     - nets that carry a port label. Each must have a trunk
   * - ``-port_edge``
     - ``top``
     - ``top`` or ``bottom``, the edge that the port trunks run to

A net named twice without cells, a cell that is not placed, a named cell
without a bus of the net, a net with no bus in any cell, cells that no single
x lies over, a trunk for which no x is free, a bus of a cell with metal3 or
metal4 that has no bus strip and a trunk over a cell with metal3 or metal4
are refused. The result is a list with one dict per trunk:
``net``, the centre ``x``, its ``span {y0 y1}``, the ``cells`` it taps and
``extended``, the metal2 added to reach it, in um.

supply_labels
-------------

``anilay::supply_labels`` labels the supplies of the top cell. For each kind,
the lowest placed cell of that kind gets a 0.41 um metal1 square with its
ring's net as a port label, at the lower-left corner of its ring. Cells of
one kind that are placed next to each other have abutting rings, so one
label per kind names the whole supply when the trunks of ``channel`` join
any groups of cells that a cell of the other kind separates.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - option
     - default
     - meaning
   * - ``-placed``
     - required
     - the list that ``stack`` returned

The result is the list of labelled nets, the nfet ring's first (for example
``vss vdd``).

write_layout
------------

``anilay::write_layout`` loads and saves every placed cell, draws the top cell
from the plan (instances, stubs, trunks and labels), saves it and writes a
GDS file of the top cell and its hierarchy. The ``.mag`` files are written to
Magic's current folder, so a layout script changes to its output folder
first. A call with nothing placed is refused.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - option
     - default
     - meaning
   * - ``-name``
     - required
     - name of the top cell
   * - ``-gds``
     - required
     - path of the GDS file

The result holds ``cell``, ``bbox`` (the top cell with its placed cells) and
``ports``. Beside ``NAME.mag`` it writes ``NAME.block``, a Tcl dict of the
bbox and every port label as ``{net layer x0 y0 x1 y1}``, which ``block``
reads.

block
-----

``anilay::block`` loads a block that ``write_layout`` wrote, from Magic's
current folder, and returns a cell dict that ``place_rows`` and ``trunks``
take: ``cell``, ``kind`` (``block``), ``bbox`` and ``pins``, the x of every
port labelled on metal3 at the block's top edge. ``-nets`` renames pins to
the nets of the placing block, as port and net pairs (``-nets {inn vg}``). A
missing or unreadable ``NAME.block`` and a ``-nets`` port that is not a pin
are refused.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - option
     - default
     - meaning
   * - ``-name``
     - required
     - name of the written block
   * - ``-nets``
     - empty
     - pins renamed to the placing block's nets

Parameter groups
----------------

A block keeps its sizes in ``blocks/NAME/params.tcl`` as a dict of groups,
each ``{kind nfet w 2 l 2 nf 1}`` with w the width per finger, or
``{kind mim w 11 l 11 units 2}`` for the units of one MiM capacitor. Three
procedures read that dict for a layout script. They take positional
arguments, and each refuses a group that lacks a key.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - call
     - result
   * - ``anilay::group_size PARAMS GROUP``
     - dict of ``width``, ``length`` and ``fingers``, the group's w, l and nf
   * - ``anilay::group_ratio PARAMS REFERENCE OUTPUT``
     - the output group's nf over the reference group's nf, for ``mirror``'s
       ``-ratio``
   * - ``anilay::same_size PARAMS FIRST SECOND``
     - nothing. It raises an error when the two groups differ in kind, w
       or l, because a mirror needs one device size

Example
-------

The OTA (``blocks/ota/layout.tcl``) is drawn with these procedures only. In
outline, with the sizes of its ``params.tcl`` written out::

    set cells [anilay::rows_by_size -prefix ota_pdn -kind nfet -devices $switches]
    lappend cells [anilay::mirror -name ota_tail -kind nfet -width 2 -length 2 \
        -fingers 1 -ratio 8 -gate nbias -outputs tail]
    lappend cells [anilay::diffpair -name ota_pair -kind nfet -width 3.5 -length 3 \
        -fingers 4 -rows 2 -gates {inp inn} -drains {pa pb} -source tail]
    ...
    set placed [anilay::stack -cells $cells]
    anilay::channel -placed $placed -taps nearest \
        -nets {{nm pb pa} nbias out {tail inp} inn pdb pd ibias vdd vss} \
        -ports {inp inn out ibias pd}
    anilay::supply_labels -placed $placed
    anilay::write_layout -name ota -gds build/gds/ota.gds

Ring check
----------

``checks/guard_rings.py`` is the library's own layout check. It is a
KLayout Python script, run with the Python named by ``PYTHON_EXE`` (by
default ``/opt/eda/bin/python3``, which has the ``klayout`` module)::

    $PYTHON_EXE checks/guard_rings.py build/gds/ota.gds --top ota \
        --schematic blocks/ota/ota.spice

``make check-rings`` runs it on every GDS under ``build/gds`` after building
the layouts. A block's schematic is ``blocks/NAME/NAME.spice`` and a gallery
cell's is ``blocks/gallery/NAME.spice``. The other blocks' schematics are
given as well, so that a block that places another block as a subcircuit is
counted through it. A GDS with neither schematic fails. ``make test`` runs
``make check-rings`` after the unit tests.

The check reads the GDS, refuses a cell that is referenced but not defined in
the file, and flattens the top cell. It uses these layers of the GDS that
Magic writes for sky130A:

.. list-table::
   :header-rows: 1
   :widths: 20 16 64

   * - layer
     - GDS
     - use
   * - nwell
     - 64/20
     - splits diffusion into pfet (inside) and nfet (outside), and taps into
       n+ (inside) and p+ (outside)
   * - diff, poly
     - 65/20, 66/20
     - a gate is poly over diff, the source and drain are diff beside it
   * - tap
     - 65/44
     - the guard rings
   * - licon, li, mcon, met1, via, met2, via2, met3
     - 66/44 to 70/20
     - connectivity of the devices' terminals
   * - via3, met4, capm
     - 70/44, 71/20, 89/44
     - MiM units, with via3 over capm joining the top plate to met4 and via3
       elsewhere joining met3 to met4

Every transistor, counted or not, must lie inside a closed ring of its own
type: a p+ tap ring around an nfet and an n+ tap ring in an nwell around a
pfet. The tap of one type is merged into polygons, with shapes that touch
only at a corner kept apart. A ring is closed around a transistor when one of
those polygons has a hole that holds the transistor's gate, and the metal1
that lies over that polygon also merges into a loop with a hole that holds
the gate. A gap of one grid (0.005 um) in the tap or in the strap opens the
ring. A neck of one grid that still joins it leaves it closed. Rings that
abut merge into one polygon with a hole per ring, and each hole is judged on
its own. A transistor whose own ring is open still passes when a larger
closed ring of its type holds it.

The layout's devices are extracted with KLayout's ``LayoutToNetlist``: a
three-terminal MOS extractor for each kind, a capacitor extractor for capm
over met3, and the connection stack of the table above. A transistor is one
finger. A finger whose gate, source and drain are all on one net (a dummy
tied to the rail) is not counted. A MiM unit is one capm polygon over met3
whose two plates are on different nets. The count of gates on diffusion must
equal the count of extracted transistors, and the count of capm polygons that
of extracted MiM units.

The schematic is read as hand-written SPICE, with the first line of every
file taken as its title. The check counts, under the top cell's subcircuit,
every ``sky130_fd_pr__nfet_g5v0d10v5`` and ``sky130_fd_pr__pfet_g5v0d10v5``
instance as m times nf fingers and every ``sky130_fd_pr__cap_mim_m3_1``
instance as m units, and follows instances of the subcircuits defined in the
given files. The same rule for shorted fingers applies, with nets followed
through subcircuit ports, so a dummy that the schematic lists on the rail is
not counted either. Continuation lines and ``.param`` values are read.
An nf or m value may be a number, a parameter or an expression of
parameters with ``+``, ``-``, ``*``, ``/`` and parentheses, and it must come
out as a positive whole number. Anything else is refused with the file and
line: an element other than an ``X`` or ``M`` line, an instance of a
subcircuit that is neither a counted kit device nor defined in the files,
``m=`` on an own subcircuit, an undefined parameter, an unclosed brace, a
dot command other than ``.subckt``, ``.ends``, ``.param``, ``.global`` and
``.end``, and a ``.subckt`` without ``.ends``.

The check passes when every transistor lies in a closed ring of its type,
the layout's counts of transistors and MiM units both equal the schematic's,
and they are not both zero. It then prints one line, for example::

    ota: 51 transistors in rings, 0 MiM units, schematic 51 and 0 (3 shorted dummies not counted)

Otherwise it prints one line per problem and exits with status 1, or with
status 2 after an internal error, which is also reported on one line. Every line
begins with the top cell's name. Ring and count problems are all listed and
followed by ``CELL: ring check failed with N problems``. A file, cell or
schematic that cannot be read stops the check at its first message.

.. list-table::
   :header-rows: 1
   :widths: 52 48

   * - message (after ``CELL:``)
     - cause
   * - ``nfet at (X, Y) um: it lies outside any tap ring``
     - no tap ring of either type around the gate, whose centre is given in
       the top cell's coordinates
   * - ``nfet at (X, Y) um: its p+ tap ring is open``
     - the gate lies within the extent of a p+ tap polygon but in none of its
       holes
   * - ``nfet at (X, Y) um: the metal1 strap of its p+ tap ring is open``
     - the tap is closed around the gate, the metal1 over it is not
   * - ``nfet at (X, Y) um: it lies in an n+ tap ring, a ring of the wrong type``
     - only a ring of the other type is around the gate
   * - ``N gates on diffusion but M transistors extracted, so a gate lacks a
       source or a drain``
     - a gate that the extractor does not take as a transistor
   * - ``N capm polygons but M MiM units extracted, so a capm lacks its metal3
       plate``
     - a capm without met3 below it
   * - ``no transistor and no MiM unit in the layout``
     - nothing was counted, as when a hierarchy was not read
   * - ``the layout has N transistors and N MiM units, the schematic N and N``
     - the counts differ
   * - ``GDS PATH is missing``, ``GDS PATH cannot be read (REASON)``
     - no file, or one that KLayout cannot read
   * - ``no cell CELL in PATH``
     - the top cell is not in the GDS
   * - ``cell NAME is referenced but not defined in PATH``
     - a subcell that the GDS does not hold
   * - ``schematic PATH is missing``, ``schematic PATH cannot be read (not
       text)``
     - no schematic, or one that is not text
   * - ``PATH line N: ...``
     - a schematic line that is refused, with the reason
   * - ``no subcircuit CELL in PATHS``
     - the schematics lack the top cell's subcircuit

The pfet messages read the same with ``pfet`` and the n+ ring. The check does
not judge spacing, the ring's net or its connection to the rail, the li and
contacts of the ring, or device sizes. DRC and LVS of the sign-off cover
those.

The tests (``tests/tcl/guard_rings.test``) draw their layouts afresh in a
scratch folder with ``tests/cases/guard_rings/make_cases.py`` and check the
exit status and message of every case: closed rings of both types, a
one-grid gap in the tap and in the strap alone, a one-grid neck, no ring,
rings of the wrong type, devices and rings in different subcells and
arrays, abutting rings with and without a gap, counts one above and one
below the schematic's, shorted dummies on both sides, a MiM-only cell, and
missing, truncated, garbled and incomplete GDS and schematic files. The tests
need ``PYTHON_EXE`` and fail when it is not set. The fault
``open_guard_ring`` (``tests/faults/open_guard_ring.patch``) erases a strip
of the OTA tail mirror's ring and must make ``make check-rings`` fail.
