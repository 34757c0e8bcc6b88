Design review
=============

This table carries every finding of the review of the first plan (R1 to R11)
and the cases of the second reading of the plan (R12 to R14). Each row gives
the failing case, its severity, what the design does about it, and the test
or run that covers it. A row whose part is not built yet says so. The pending
rows named here are printed by ``.ci/run`` from ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Wake with ``pd`` and ``rst`` released together. The OTA is still off
       when the reset switch opens, so the charge that moves onto the virtual
       ground as the input pair turns on (about 30 fC) stays on Cout. The woken
       output then sits 16 mV to 38 mV away from an always-on instance and no
       sample ever comes within 0.1%.
     - high
     - ``rst`` is held through the first ``phi1`` phase after ``pd`` falls, in
       the wake bench and in the datasheet's wake sequence, and both instances
       of the bench get the same ``rst``.
     - Not built yet: the integrator and ``integrator_wake`` (pending row
       ``sc_integrator:spec:wake``). The early-release case is to be kept as
       a listed miss.
   * - R2
     - A self-limiting kick on the bias line never releases, because its
       sensing inverter switches at 1.2 V to 1.6 V while the bias line sits
       at 0.79 V to 1.01 V. Every mirror then runs 3 to 5 times high.
     - medium
     - No kick. The bias line carries only the diode and the tail gates and
       settles on the reference alone, and a ``pd``-driven park switch holds
       ``out`` at ``vcm`` through power-down.
     - The OTA has no kick (``blocks/ota/ota.spice``). The wake and power
       rows are not built yet (pending rows ``sc_integrator:spec:wake``,
       ``sc_integrator:spec:supply_current``).
   * - R3
     - At b = 2 the mirror pole falls as 1/(b(1+b)) while the pfet mirror's
       share of the offset grows by the same factor, so no mirror area meets
       both 55 degrees and 15 mV once 15 fF of wiring sits on each mirror
       node.
     - high
     - b = 1, drawn as two pfet fingers to two, so that b/2 is one finger.
       One sizing that meets phase margin and offset at every CI corner with
       15 fF per mirror node is shown on the schematic before layout.
     - ``study/ota_sizing`` and ``doc/ota.rst``. Before layout the sizing
       met 60.01 degrees and 10.13 mV (40 samples) with 15 fF per node. The
       drawn layout carries about 24 fF, so the sizing was rechosen with
       25 fF. ``signoff run`` gives 57.93 degrees at ff_cold and 13.25 mV at
       tt after extraction.
   * - R4
     - With an ideal reference the worst corner is only 1.2 to 1.45 times as
       slow as tt, so the b/2 fault stays under 400 ns at I0 of 4 uA to 6 uA.
     - medium
     - I0 is sized for least power with 20% settling margin at the worst
       extracted corner, and every bench scales the reference by the corner
       parameter ``iref_scale``. If b/2 still passes, the miss is listed and
       the design is not slowed.
     - ``iref_scale`` is applied in ``ota_ac`` and ``ota_offset``. The
       integrator and the ``mirror_half_ratio`` fault are not built yet
       (pending rows ``sc_integrator:spec:settling``,
       ``anilay:fault:mirror_half_ratio``).
   * - R5
     - A ring check that reads only top-cell shapes finds no gates in a
       hierarchical GDS, so an opened ring passes. Switches without a ring
       would fail a correct check.
     - medium
     - The check flattens, counts transistors, and fails on zero or on a
       count that differs from the schematic's. Every transistor group,
       switches included, sits in a ring.
     - Every OTA transistor group is drawn inside a ring. The check is not
       written yet (pending rows ``anilay:check:guard_rings``,
       ``anilay:fault:open_guard_ring``).
   * - R6
     - MiM units of different capacitors placed at capm.2a (0.84 um) break
       capm.2b, which keeps their bottom plates 1.2 um apart (1.48 um between
       capm edges).
     - medium
     - Units of different capacitors are placed 1.48 um apart or more. The
       fault cuts the spacing below 0.84 um.
     - Not built yet (pending rows ``anilay:cell:caparray``,
       ``anilay:fault:cut_mim_spacing``).
   * - R7
     - A settling window that ends at the 50% point of ``phi2`` falling
       counts the charge that S3 and S4 inject as they open (0.35 mV to
       0.7 mV against a 0.25 mV band), so every corner fails.
     - medium
     - The final value is taken, and the window ends, 2 ns before ``phi2``
       starts to fall.
     - Not built yet: the settling measurement and its tests (pending row
       ``sc_integrator:spec:settling``).
   * - R8
     - The first plan's leakage of 1 nA per um at L = 1 um is 13 times too
       high, and a 3-sigma offset estimated from 40 samples scatters by
       about 11%.
     - low
     - Leakage taken as 0.035 nA per um at ff, 3.6 V and 125 C, with every
       blocking device at L of 1 um or more. The offset target is 12 mV at
       3 sigma.
     - ``ota_offset`` (40 samples). The disabled current is not built yet
       (pending row ``sc_integrator:spec:disabled_current``).
   * - R9
     - The slew relation b I0 / Cout applied with Cout as the integrating
       capacitor predicts 2.6 V/us at 4 pF where the integrator slews at
       8.2 V/us.
     - medium
     - b I0 / Cout is compared with the OTA alone driving 1 pF to 4 pF. The
       integrator's slewing is compared with the transfer-phase load of
       section 5.2.
     - Not built yet (pending row ``anilay:study:paper_relations``).
   * - R10
     - With the nfet mirror gates on the bias line, M3a's current flows into
       the bias diode and the gain and unity-gain frequency collapse.
     - low
     - Only the tail shares the bias line. M4 is diode-connected on its own
       node and pulled to ``vss`` in power-down.
     - ``blocks/ota/ota.spice``, ``ota_ac``.
   * - R11
     - A 52 dB gain target at tt was set for the wrong reason, and no sizing
       meeting phase margin and offset together was shown before layout.
     - medium
     - Gain target of 45 dB at the worst extracted corner. The sizing is
       shown on the schematic before the layout is drawn.
     - ``study/ota_sizing``, ``doc/ota.rst``. ``signoff run`` gives at
       least 48.35 dB (ff_hot) after extraction.
   * - R12
     - The wake bench switches an ideal current onto ``ibias`` when ``pd``
       falls, while a chip-level reference powered down with the block must
       first charge its line. At res high, 0.8 uA into 0.3 pF over about 1 V
       takes 375 ns, so ``rst`` can open before the OTA is on and the turn-on
       charge stays on Cout.
     - high
     - The datasheet must state the longest ``ibias`` start-up delay and the
       largest line capacitance that the block accepts, and
       ``integrator_wake`` must apply both. If the first ``phi1`` phase is
       too short, ``rst`` is held through the second, which still ends within
       2 us.
     - Not built yet (pending row ``sc_integrator:spec:wake``).
   * - R13
     - No ``vin`` range is set, so the settling row can pass on small steps
       while a full-range step misses 400 ns. Charge sharing first moves
       ``out`` the wrong way by 0.4 (vin - vcm), and with ``vin`` at a rail
       the OTA slews about three times as far as with 0.5 V.
     - medium
     - The ports table must state the ``vin`` range, and
       ``integrator_step`` must include transfers at both ends of that
       range, starting from both ends of the output range, at every corner.
     - Not built yet (pending row ``sc_integrator:spec:settling``).
   * - R14
     - Settling and wake are judged with nothing on ``out``. A 0.5 pF
       sampling capacitor on ``out`` in phase 2 raises the load to ``vcm``
       from 0.5 pF to 1.0 pF and the time constant by about 1.5 times.
     - medium
     - The datasheet must state the largest external load on ``out`` and
       the phase in which it may connect, and ``integrator_step`` and
       ``integrator_wake`` must place at least a 0.5 pF sampling capacitor
       on ``out``.
     - Not built yet (pending rows ``sc_integrator:spec:settling``,
       ``sc_integrator:spec:wake``).
