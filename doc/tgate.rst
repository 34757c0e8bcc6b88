tgate
=====

``tgate`` is the transmission gate of the integrator's switches, drawn by
``anilay::tgate`` from ``blocks/tgate/params.tcl``. An nfet and a pfet in
parallel connect ``a`` and ``b`` while ``ctl`` is high. A local inverter
drives the pfet's gate with the complement of ``ctl``, so each switch needs
one control line. The nfet half (switch and the inverter's nfet) sits in a
p+ tap ring on ``vss`` and the pfet half in an n+ tap ring on ``vdd``, with
the pfet half above.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - port
     - direction
     - function
   * - ``a``, ``b``
     - either
     - switched terminals
   * - ``ctl``
     - input
     - closes the gate while high, 0 V to ``vdd``
   * - ``vdd``, ``vss``
     - supply
     - supply of the inverter, bodies of the pfets and nfets

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 40

   * - group
     - W/L in um
     - fingers
     - device
   * - ``switch_n``
     - 2/0.5
     - 1
     - nfet switch, gate on ``ctl``
   * - ``switch_p``
     - 4/0.5
     - 1
     - pfet switch, gate on the complement
   * - ``inv_n``
     - 0.5/1
     - 1
     - inverter nfet
   * - ``inv_p``
     - 1/1
     - 1
     - inverter pfet

The inverter is drawn at L = 1 um, where an nfet leaks about 30 times less
than at 0.5 um, because the integrator's disabled current is the sum of such
off currents. The cell measures 7.75 um by 23.74 um (185.65 um2 in the
``signoff`` figure ``tgate.area_um2``) and carries 23.4 fF of extracted
wiring (``tgate.wiring_fF``), both from ``signoff run
signoff/sc_integrator.toml --only drc,lvs,pex`` on the layout of commit
21b04b4.

On-resistance
-------------

The bench ``benches/tgate_ron.sp`` closes the gate (``ctl`` at ``vdd``),
holds 10 mV across it and steps the input from ``vss`` to ``vdd`` - 10 mV in
10 mV steps. It prints the resistance at the two ends and at a quarter, a
half and three quarters of the range, and the greatest and least over the
sweep. The table gives the figures of ``signoff sim
signoff/sc_integrator.toml tgate_ron --corner NAME`` on the extracted netlist
of commit 21b04b4, in kOhm.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - corner
     - vss
     - 1/4
     - 1/2
     - 3/4
     - vdd
     - greatest
     - least
   * - tt
     - 1.09
     - 1.51
     - 2.47
     - 2.71
     - 1.76
     - 3.57
     - 1.09
   * - ss_cold
     - 0.97
     - 1.41
     - 4.39
     - 2.86
     - 1.68
     - 6.89
     - 0.97
   * - ss_hot
     - 1.69
     - 2.50
     - 4.35
     - 3.95
     - 2.51
     - 5.43
     - 1.69
   * - ff_hot
     - 1.32
     - 1.78
     - 2.14
     - 2.75
     - 1.91
     - 2.92
     - 1.32
   * - ff_cold
     - 0.79
     - 1.02
     - 1.42
     - 1.89
     - 1.28
     - 2.29
     - 0.79

The resistance peaks between the middle and three quarters of the range,
where the nfet's gate drive has fallen with the body effect and the pfet's
has not yet grown. The peak is highest at ss_cold, where both threshold
voltages are highest. In the integrator Cin (0.5 pF) is charged through two
such gates in series, so even the ss_cold peak gives a time constant of
about 7 ns against a phase of about 480 ns.

The bench's figure at ``vss`` is compared in ``tests/tcl/tgate_ron.test``
with a second simulation of the schematic at tt: 10 mV stepped onto 1 pF
through the closed gate, whose time constant in ns equals the resistance in
kOhm. The bench gives 1.090 kOhm and the time constant 1.093 ns. The same
test runs the bench on stand-in gates of known resistance (fixed, rising and
falling with the input) and on a missing, a garbled and an open gate, which
must fail.

Virtual-ground-side gate
------------------------

``tgate_vg`` is the same gate with a switch nfet of 1/0.5 um and a switch
pfet of 1.5/0.5 um, drawn by ``blocks/tgate_vg/layout.tcl`` from
``blocks/tgate_vg/params.tcl`` and signed off as a cell of
``signoff/lowpass.toml``. The low-pass filter places it on the
virtual-ground side of its switched capacitors, between ``vcm`` and a node
held near ``vcm``, where the channel charges of its nfet and pfet cancel
within 0.23 fC at the five CI corners (``doc/lowpass.rst``). Its inverter is
that of ``tgate``.
