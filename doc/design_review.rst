Design review
=============

This table carries every finding of the review of the first plan (R1 to R11),
the cases of the second reading of the plan (R12 to R14), the two cases found
on the first extracted OTA of commit 8bab0a2 (R15, R16), the cases of a
further reading of the changed plan (R17 to R21), three cases of a reading
of the placement in rows and the offset target (R22 to R24), the cases of
the reading of the low-pass filter's plan (R25 to R28), the case that the
corner crossings found (R29) and the held reset (R30). The figures in
the failing cases of R17 to R21 come from schematic runs made for that
reading, with the OTA's drawn wiring as lumped capacitors inside an
integrator of ideal 2 kOhm switches and ideal capacitors, and those of R22 to
R24 from runs of that reading on the extracted OTA of commit 8cbd1f0 and a
trial row. They are not figures of
this project's runs. The failing cases of R25 to R28 come from schematic
runs of that reading around the extracted ``ota`` and ``tgate`` cells with
ideal capacitors, and are not this project's runs either.

Each row gives the failing case, its severity, what the design does about it,
and the test or run that covers it. A row whose part is not built yet says so.
The pending rows named here are printed by ``.ci/run`` from
``signoff/pending``. The run of 2026-12-25 named below is the
``signoff run signoff/sc_integrator.toml`` of the OTA resized for the
transfer phase, and the run of commit a19990a is that of the OTA resized for
the low-supply gain, whose figures ``doc/ota.rst`` gives.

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
     - ``integrator_wake`` holds ``rst`` through that ``phi1`` and gives
       1.48 us at every CI corner on the schematic (``signoff run`` of commit
       f8bb3b4). The early release is a listed case of
       ``study/wake/cases.tcl`` (``study/wake/results.md``): at every corner
       the woken output stays 70 mV to 80 mV from the always-on output on
       the schematic, and 23 mV to 80 mV on the extracted integrator of
       commit ef74dea, and never settles. Extracted: 1.48 us at every CI corner in the
       ``signoff run`` of commit 6f63806, on the extracted integrator.
   * - R2
     - A self-limiting kick on the bias line never releases, because its
       sensing inverter switches at 1.2 V to 1.6 V while the bias line sits
       at 0.79 V to 1.01 V. Every mirror then runs 3 to 5 times high.
     - medium
     - The self-limiting kick is dropped. A ``pd``-driven park switch holds
       ``out`` at ``vcm`` through power-down. The bias line is still too slow
       on the reference alone, and the kick of R19, timed by logic, takes the
       place of this one.
     - The OTA cell has no kick (``blocks/ota/ota.spice``). The
       integrator's kick is timed by logic and fires in the first ``phi2``
       after ``pd`` falls only (R30). Extracted (``signoff run`` of commit
       cf7540d): supply 26.33 uA at worst (ff_hot, ``rst`` held), wake
       1.48 us at every CI corner.
   * - R3
     - At b = 2 the mirror pole falls as 1/(b(1+b)) while the pfet mirror's
       share of the offset grows by the same factor, so no mirror area meets
       both 55 degrees and 15 mV once 15 fF of wiring sits on each mirror
       node.
     - high
     - b = 1, drawn as two pfet fingers to two, so that b/2 is one finger.
       One sizing that meets phase margin and offset at every CI corner with
       15 fF per mirror node is shown on the schematic before layout.
     - ``study/ota_sizing/results.md``. The sizing chosen before layout met
       both with 15 fF per node. The drawn layout carries more, so the
       sizing was chosen again with 25 fF. After extraction, the run of
       2026-12-25 meets phase margin at every CI corner and misses the
       offset row at ss_hot and ff_hot (R15).
   * - R4
     - With an ideal reference the worst corner is only 1.2 to 1.45 times as
       slow as tt, so the b/2 fault stays under 400 ns at I0 of 4 uA to 6 uA.
     - medium
     - I0 is sized for least power with 20% settling margin at the worst
       extracted corner, and every bench scales the reference by the corner
       parameter ``iref_scale``. If b/2 still passes, the miss is listed and
       the design is not slowed.
     - ``iref_scale`` is applied in every bench. On the extracted
       integrator (``signoff run`` of commit 6f63806) the worst corner, ss_hot at 368.6 ns, is 1.56
       times as slow as tt (235.8 ns). The ``mirror_half_ratio`` fault is
       caught by ``spec:settling`` at tt, ss_cold, ss_hot and ff_hot (441.7 ns
       to 481 ns) and missed at ff_cold (339.3 ns), which
       ``doc/sc_integrator.rst`` lists. The design was not slowed. The 20%
       margin is not held, since the worst extracted corner leaves 8% (R13).
   * - R5
     - A ring check that reads only top-cell shapes finds no gates in a
       hierarchical GDS, so an opened ring passes. Switches without a ring
       would fail a correct check.
     - medium
     - The check flattens, counts transistors, and fails on zero or on a
       count that differs from the schematic's. Every transistor group,
       switches included, sits in a ring.
     - ``checks/guard_rings.py`` with ``tests/tcl/guard_rings.test``: a
       closed ring of each kind, a one-grid neck, abutting rings, a
       one-grid gap in the tap and in the strap, no ring, rings of the
       wrong type, a device in a subcell and a ring in a sibling, a
       schematic with one device more and one fewer, a shorted dummy, a
       zero count, a MiM-only cell, a garbled, truncated and missing GDS, an
       unknown top cell and unreadable schematics. ``make check-rings``
       runs it on every built GDS in ``make test``, and the fault
       ``open_guard_ring`` (a gap in the tail mirror's ring) is caught by
       it in ``signoff run``. The transmission gate ``tgate`` has a ring
       around each half.
   * - R6
     - MiM units of different capacitors placed at capm.2a (0.84 um) break
       capm.2b, which keeps their bottom plates 1.2 um apart (1.48 um between
       capm edges).
     - medium
     - Units of different capacitors are placed 1.48 um apart or more. The
       fault cuts the spacing below 0.84 um.
     - ``anilay::caparray`` refuses a spacing under 1.48 um, and
       ``tests/magic/caparray.test`` (``spacing_between_capacitors``,
       ``refusals``, ``drc_clean``) measures the spacing between units of
       different capacitors and runs Magic's full rules. ``drc`` of the
       ``caparray`` cell passes in ``signoff run``, and the fault
       ``cut_mim_spacing`` (units 0.8 um apart) fails it on capm.2a.
   * - R7
     - A settling window that ends at the 50% point of ``phi2`` falling
       counts the charge that S3 and S4 inject as they open (0.35 mV to
       0.7 mV against a 0.25 mV band), so every corner fails.
     - medium
     - The final value is taken, and the window ends, 2 ns before ``phi2``
       starts to fall.
     - ``benches/measure/settling.sp`` with ``tests/tcl/settling.test``
       (``injection_at_phase_end``: a 5 mV jump between the window's end
       and the 50% fall is not counted). ``integrator_step`` uses it on the
       schematic at every CI corner in ``signoff run`` of commit 053b42e.
       The row stays pending until the layout is signed off.
   * - R8
     - The first plan's leakage of 1 nA per um at L = 1 um is 13 times too
       high, and a 3-sigma offset estimated from 40 samples scatters by
       about 11%.
     - low
     - Leakage taken as 0.035 nA per um at ff, 3.6 V and 125 C, with every
       blocking device at L of 1 um or more. The offset target was 12 mV at
       3 sigma and is now that of R18.
     - ``ota_offset`` (200 samples since R23). The disabled current is not
       built yet (pending row ``sc_integrator:spec:disabled_current``).
   * - R9
     - The slew relation b I0 / Cout applied with Cout as the integrating
       capacitor predicts 2.6 V/us at 4 pF where the integrator slews at
       8.2 V/us.
     - medium
     - b I0 / Cout is compared with the OTA alone driving 1 pF to 4 pF. The
       integrator's slewing is compared with the transfer-phase load of
       section 5.2.
     - ``study/paper_relations.tcl`` and its generated table
       ``doc/paper_relations.rst``: the OTA alone slews at 0.95 to 0.97 of
       b I0/Cout from 1 pF to 4 pF, and the extracted integrator's full-range
       transfer rises at 0.65 of b I0/CT, because the pair leaves full
       switching within about 20 ns; the document gives the reason for every
       comparison that differs by more than 20%. ``tests/tcl/slew.test``,
       ``tests/tcl/tau.test`` and ``tests/tcl/paper_relations.test`` hold the
       fits and the relations against known answers.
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
     - ``study/ota_sizing/results.md``, and ``ota_ac`` in ``signoff run``.
       The run of 2026-12-25 meets 45 dB at every corner with ``out`` at
       ``vcm``. With ``out`` at ``vcm`` + 0.75 V it falls below 45 dB at
       ss_hot and ff_hot and stays above the 40 dB row (R16).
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
       2 us. R19 found that this fallback ends later than 2 us and replaces
       it with a kick timed by logic.
     - ``integrator_wake`` applies a 200 ns delay into 0.5 pF with the line
       discharged. ``study/wake/cases.tcl`` raised both until the row was
       missed: the block accepts 600 ns with 0.5 pF, or 1 pF with 200 ns, at
       every CI corner (worst at ss_hot), on the schematic of commit
       f8bb3b4, and on the extracted integrator of commit ef74dea
       (``study/wake/results.md``), as ``doc/sc_integrator.rst`` states.
       ``integrator_wake`` passes on the extracted integrator
       (``signoff run`` of commit 6f63806) with 200 ns and 0.5 pF.
   * - R13
     - No ``vin`` range is set, so the settling row can pass on small steps
       while a full-range step misses 400 ns. Charge sharing first moves
       ``out`` the wrong way by 0.4 (vin - vcm), and with ``vin`` at a rail
       the OTA slews about three times as far as with 0.5 V.
     - medium
     - The ports table must state the ``vin`` range, and
       ``integrator_step`` must include transfers at both ends of that
       range, starting from both ends of the output range, at every corner.
     - ``doc/sc_integrator.rst`` states ``vin`` as ``vcm`` ± 1.0 V.
       ``integrator_step`` steps with ``vin`` at ``vcm`` + 1.0 V from
       ``vcm`` - 0.75 V and at ``vcm`` - 1.0 V from ``vcm`` + 0.75 V, on the
       schematic at every CI corner (worst 324.8 ns at ss_hot, commit
       053b42e). Extracted (``signoff run`` of commit 6f63806): 368.6 ns at ss_hot, met with 8% to
       spare at every CI corner. The design target of 250 ns to 330 ns at
       the worst corner is missed by 39 ns after extraction. 86.4 fF on
       ``vg`` and 121.0 fF on ``out``, most of it inside the array and the
       OTA, slow every corner by 11% to 14%.
   * - R14
     - Settling and wake are judged with nothing on ``out``. A 0.5 pF
       sampling capacitor on ``out`` in phase 2 raises the load to ``vcm``
       from 0.5 pF to 1.0 pF and the time constant by about 1.5 times.
     - medium
     - The datasheet must state the largest external load on ``out`` and
       the phase in which it may connect, and ``integrator_step`` and
       ``integrator_wake`` must place at least a 0.5 pF sampling capacitor
       on ``out``.
     - ``doc/sc_integrator.rst`` states 0.5 pF, reset in phase 1 and on
       ``out`` in phase 2. ``integrator_step`` and ``integrator_power``
       carry it on the schematic at every CI corner, and
       ``integrator_wake`` too since commit f8bb3b4. All three carry it on
       the extracted integrator in the ``signoff run`` of commit 6f63806.
   * - R15
     - The offset row was judged as mean + 3 sigma at tt only. The first
       extracted OTA passed it, but its mean offset is negative (-0.7 mV to
       -2.4 mV, because M3b works at a larger source-drain voltage than
       M3a), so mean - 3 sigma reached -15.5 mV at ff_hot over the CI seeds,
       and -13.9 mV at tt, -15.2 mV at ss_hot and -15.6 mV at ff_hot over
       300 further samples.
     - high
     - The row has a minimum of -15 mV as well as a maximum of 15 mV and is
       judged at every CI corner. The design target is tightened by R18. The
       first lever is a floorplan that shortens the mirror nodes, which carry
       about 24 fF as drawn against the 15 fF planned.
     - ``ota_offset`` at every CI corner in ``signoff run`` (40 samples,
       200 since R23). The OTA resized for the transfer phase, with the new
       floorplan and mirror nodes of 11.5 fF to 13.4 fF, meets it at every CI
       corner (least -11.03 mV at ff_hot over 40 samples in the run of
       2026-12-25 that ``doc/ota.rst`` gives, and -11.56 mV over 200). Over
       1000 samples it misses the tighter target of R18 at ss_hot and
       ff_hot.
   * - R16
     - The gain row was judged with ``out`` at ``vcm`` only. The
       integrator's output moves up to 0.75 V from ``vcm``, where the first
       extracted OTA gave 42.5 dB at ss_hot (33.6 dB at 1.0 V), so a sizing
       that meets 40 dB at ``vcm`` can miss it inside the output range.
     - medium
     - The ``dc_gain`` row is judged at ``out_shift`` of -0.75 V, 0 and
       +0.75 V. ``benches/ota_ac.sp`` holds ``out`` at ``vcm`` +
       ``out_shift`` with a source in the feedback path while both inputs sit
       at ``vcm``, and prints ``out_dc_v``.
     - ``ota_ac`` at the three values of ``out_shift`` and every CI corner in
       ``signoff run``. The resized OTA meets the row and the 42 dB target
       of R17 in the run of 2026-12-25, with the least gain (43.17 dB) at
       ss_hot and ``out_shift`` of +0.75 V.
   * - R17
     - With CS connected through phase 2 the transfer load is about 1.5 pF.
       At ss_hot the full-range transfer then settles in 380 ns at 8 tail
       fingers, 5% short of the limit before real switches and extraction.
       Reaching 293 ns takes 12 fingers, where the gain at ``vcm`` - 0.75 V
       falls to 38.4 dB (41.6 dB at 8 fingers, 40.0 dB at 10), so more I0
       fails the gain row.
     - high
     - CS is connected only while ``phi2`` is low, and in phase 2 the
       external load takes its place. At 8 fingers and ss_hot the transfer
       then settles in 262 ns, and the b/2 fault still takes 458 ns. The gain
       target is 42 dB at both ends of the output range.
     - The tail was chosen with the transfer-phase study bench
       ``study/ota_sizing/transfer.sp`` around the extracted OTA, with CS
       switched and the reset external load: ten tail fingers are the least
       that settle within 330 ns at every CI corner (320.1 ns at ss_hot,
       374.5 ns with eight), and the b/2 fault takes 442 ns to 481 ns at
       every corner but ff_cold (351.5 ns)
       (``study/ota_sizing/results.md``). The gain half is ``ota_ac`` with
       ``out_shift`` of -0.75 V and +0.75 V at ten fingers, 43.17 dB or more
       in the run of 2026-12-25. ``integrator_step`` on the schematic with
       real switches, CS switched and the reset load settles in 324.8 ns at
       ss_hot (``signoff run`` of commit 053b42e). Extracted (``signoff run`` of commit 6f63806):
       368.6 ns at ss_hot, and the b/2 fault takes 441.7 ns to 481 ns at
       every corner but ff_cold (339.3 ns). After the resize for the
       low-supply gain (``signoff run`` of commit a19990a): 358.6 ns at
       ss_hot, and the b/2 fault takes 440.3 ns to 481 ns at every corner
       but ff_cold (336.9 ns).
   * - R18
     - A target of 13 mV at 3 sigma about the mean leaves the mean out. With
       a mean of -2.4 mV at ff_hot it allows -15.4 mV, which is the failing
       first layout again. The 40-sample estimate in CI also scatters by
       about 1.4 mV on 3 sigma and 0.7 mV on the mean.
     - high
     - The target is mean - 3 sigma and mean + 3 sigma within 12.5 mV at
       every corner over 200 samples of the extracted netlist. The mean is to
       be lowered by matching the drain voltages of M3a and M3b, and the
       phase margin checked again after that.
     - ``signoff sim signoff/sc_integrator.toml ota_offset --samples 200``
       on the extracted resized OTA (2026-12-25): mean - 3 sigma and mean +
       3 sigma lie within 12.5 mV at every CI corner, least -11.56 mV at
       ff_hot (mean -1.25 mV, 3 sigma 10.30 mV). Seeds 1 to 200 read low.
       ``study/ota_sizing/offset_stats.tcl`` over seeds 30001 to 31000 on the
       same netlist (2026-12-25) gives -13.49 mV at ff_hot (mean -1.64 mV,
       sigma 3.95 mV) and -12.86 mV at ss_hot, so the target is missed at
       those two corners and met at tt (-12.12 mV), ss_cold and ff_cold. The
       mirrors carry about 83% of the variance and the pair 17% (R22).
       ``doc/ota.rst`` gives the mean and sigma of each corner apart, the
       drain voltages of M3a and M3b, and why ``nm`` was not raised further.
       The phase margin was checked again on the same netlist (least
       58.26 degrees at ff_cold). The resize for the target comes after the
       placement in rows. In the ``signoff run`` of commit 6f63806, with the
       OTA drawn in rows and its pins on the top edge, the CI's 200 samples
       give -14.24 mV at ff_hot and -13.65 mV at ss_hot, so the 12.5 mV
       target is missed at both (R22) while the 15 mV row holds. After the
       resize for the low-supply gain (R29), the ``signoff run`` of commit
       a19990a gives -14.60 mV at ff_hot over the CI's 200 samples, and
       ``study/ota_sizing/offset_stats.tcl`` over seeds 30001 to 31000 on its
       netlist gives -13.02 mV at ff_hot (mean -1.80 mV, sigma 3.74 mV),
       -12.53 mV at ss_hot and -11.64 mV or less at tt, ss_cold and ff_cold.
       The target is still missed at ff_hot and ss_hot (R22).
   * - R19
     - The bias cannot settle inside the first ``phi1``. With 0.5 pF on the
       ``ibias`` line and no reference delay, the supply current settles to
       1% 746 ns (tt) to 946 ns (ss_hot) after ``pd`` falls, while the first
       ``phi1`` ends at about 480 ns. Holding ``rst`` through the second
       ``phi1`` instead puts the first sample at 1.98 us without a reference
       delay and at 2.98 us with one.
     - high
     - ``pd`` falls at a rising edge of ``phi2``, and ``rst`` is held through
       that ``phi2`` and the following ``phi1``. A kick timed by logic
       (the first ``phi2`` after ``pd`` falls, with ``rst`` high, R30)
       sources about 10 uA into the
       bias line, and the block accepts a reference delay of at least 200 ns.
       The first sample then ends about 1.5 us after ``pd`` falls. With a
       0.42/10 um kick pfet, a 200 ns reference delay and 0.5 pF on the line,
       the bias node was within 0.03% of its final value when ``rst`` fell at
       every CI corner, against 1.2% low at ss_cold without the kick.
     - The kick pfet is drawn at 0.5/3 um and sources 7.5 uA (ss_hot) to
       21.3 uA (ff_cold) into the line, which ``kick_diode`` sinks (R30).
       ``integrator_wake`` gives 1.48 us at every CI corner on the
       schematic and extracted (commit cf7540d), and without the kick pfet
       tt, ss_cold and ss_hot never settle (``study/wake/results.md``).
       ``tests/tcl/integrator_benches.test`` holds the figure at tt against
       a count of phases.
   * - R20
     - The disabled current was judged with the clocks held low, but shared
       clocks keep running in power-down. A clocked transmission gate's
       inverter draws about 134 nA at 1 MHz and ff_hot (with assumed sizes),
       so four of them draw 0.54 uA against the 50 nA row. Stopped, an
       inverter at L = 0.5 um still leaks about 2.7 nA.
     - medium
     - ``phi1`` and ``phi2`` are gated by ``pd`` inside the block, with one
       NOR gate per clock line. The gating devices and the switches'
       inverters are drawn at L of 1 um or more, and the disabled case runs
       with the clocks running.
     - Two NOR gates per clock line, because one NOR of the clock and
       ``pd`` gives the clock's complement, which would close an active-high
       switch in power-down (``doc/sc_integrator.rst``). Gates and the
       switches' inverters at L = 1 um. ``integrator_power`` with the clocks
       running gives 0.59 nA at ff_hot on the schematic (commit 053b42e),
       and ``tests/tcl/integrator_benches.test`` holds it against the sum
       of the 17 blocking devices' off currents (0.60 nA). Extracted
       (``signoff run`` of commit 6f63806): 1.49 nA at ff_hot, the worst corner.
   * - R21
     - The external load kept its charge from one phase to the next. A real
       sampling capacitor is reset in ``phi1`` and shares charge with
       ``out`` when ``phi2`` starts. At ss_hot and 8 tail fingers this raises
       the settling time from 380 ns to 409 ns with CS on through phase 2,
       and from 262 ns to 296 ns with CS switched.
     - medium
     - In ``integrator_step`` and ``integrator_wake`` the load is reset to
       ``vcm`` in ``phi1`` and joins ``out`` in ``phi2``, and the datasheet
       states the load that way.
     - ``integrator_step`` and ``integrator_power`` reset the load in
       ``phi1`` and join it in ``phi2``. The settling measurement counts the
       step from the output before the edge of ``phi2``, so the charge the
       load shares is part of the transfer (``step_from_before_the_edge`` in
       ``tests/tcl/settling.test``). ``integrator_wake`` resets and joins
       its load the same way. All three run on the extracted integrator in
       the ``signoff run`` of commit 6f63806.
   * - R22
     - The offset target costs more phase margin than a floorplan gives
       back. Over 1000 samples (seeds 10001 on) the extracted OTA gives
       -13.33 mV at ff_hot and -12.70 mV at ss_hot, and the three mirrors
       carry about 83% of the variance at ss_hot. Mirrors 7% longer reach
       -12.50 mV and -11.93 mV, but the phase margin at ff_cold falls from
       58.26 to 56.45 degrees. Each fF on the three mirror nodes costs about
       0.39 degrees there, and only 1.3 fF to 2.6 fF per node lies outside
       the cells, so moving the cells closer cannot pay for it.
     - high
     - The mirrors are lengthened and narrowed at kept gate area, and the
       redraw ends each bus at its trunk tap, which removes part of the
       wiring that lies inside the cells. The resize is chosen on the
       extracted OTA with 1000 samples at ff_hot and ss_hot together with
       the phase margin at ff_cold.
     - The breakdown of ``study/ota_sizing/offset_stats.tcl`` (seeds 30001
       to 31000, 2026-12-25, extracted OTA of commit 8cbd1f0), each group
       varied alone with the same seeds: at ss_hot the pair takes 16.1% of
       the variance, the ``pa`` mirror 26.5%, the ``pb`` mirror 28.1%, the
       nfet mirror 23.6% and the tail less than 0.1%, 94.3% in all, and
       the three mirrors 83% of that sum. tt and ff_hot give the same
       picture (``doc/ota.rst``). The redraw in rows (commit 0d74860) ends
       every bus at its last via and extends it only to its trunk. Its
       extracted wiring is 14.42 fF on ``pa``, 12.45 fF on ``pb`` and
       11.96 fF on ``nm`` (13.41, 13.41 and 11.47 fF in the column), so the
       trunks over the cells gave back what the shorter buses saved, and the
       least phase margin is 58.08 degrees at ff_cold. The resize was made
       together with the one for the low-supply gain (R29) and chosen on the
       extracted OTA with 1000 samples at ff_hot and ss_hot and the phase
       margin at all seven corners (``study/ota_sizing/results.md``, runs
       of commit a19990a). No candidate met the offset target, the 57-degree
       target and the gain row together. Holding 57 degrees (pfet mirrors
       1.85/3.2 um, nfet mirror 0.75/2.7 um) left -14.04 mV at ff_hot over
       1000 samples. Meeting 12.5 mV (pfet mirrors 2.5/4 um) took the phase
       margin to 49.71 degrees, below the row. The drawn sizing (pfet
       mirrors 1.85/3 um, nfet mirror of four 0.6/3.75 um fingers a device)
       gives -13.02 mV at ff_hot and -12.53 mV at ss_hot, and 55.96 degrees
       at ff_cold and 56.90 degrees at ss_cold, so both targets give way in
       part. Over 4000 samples at ff_hot it gives -13.22 mV, against
       -13.10 mV before the resize. ``nm`` carries 18.80 fF of wiring,
       above the 15 fF of the plan, because the nfet mirror's cell of eight
       long fingers is 42.7 um long.
   * - R23
     - The CI's 40 seeds read low, and a redraw deals them again. At ff_hot
       seeds 1 to 40 give -11.03 mV where 4000 samples give -13.19 mV, and
       11 of 100 disjoint windows of 40 fall below -15 mV. Shuffling the
       device lines of the same netlist, as a redraw does, moved seeds 1 to
       40 to between -11.66 mV and -13.77 mV. A design exactly at 12.5 mV
       would miss the row on 3% to 4% of 40-sample draws.
     - medium
     - The locked offset row takes 200 samples, whose 3-sigma estimate
       scatters by about 0.6 mV. The design target stays at 12.5 mV over
       1000 samples from seeds that the CI does not use. The CI figure is
       reported after every redraw beside the 1000-sample figure.
     - ``ota_offset`` in ``signoff run`` with 200 samples: -11.56 mV at
       ff_hot (2026-12-25). Over seeds 30001 to 31000 of the same netlist
       (``study/ota_sizing/offset_stats.tcl``, 2026-12-25) the figure is
       -13.49 mV. Of the disjoint windows of that run, 6 of 125 windows of
       40 samples miss 15 mV (3 at ff_hot) and none of 25 windows of 200,
       and the 200-sample estimate at ff_hot spans -14.26 mV to
       -12.41 mV over its five windows. After the redraw in rows (commit
       0d74860) the CI's 200 samples give -14.24 mV at ff_hot and the same
       1000 seeds -12.64 mV. After the resize of commit a19990a they give
       -14.60 mV and -13.02 mV, and 4000 samples give -13.22 mV
       (``doc/ota.rst``). The 0.40 mV left to the row at ff_hot is that of
       one fixed draw, which a redraw of the OTA deals again.
   * - R24
     - pfet cells of unequal height in one row leave an nwell notch. A pull
       cell (ring 6.24 um high) beside another (4.74 um) with a mirror
       stacked above leaves a 0.84 um notch, and the kit's deck reports two
       nwell.2a errors. Any two pfet ring heights that differ by 0.66 um to
       1.93 um do this.
     - low
     - The row procedure pads every pfet cell's nwell to the row's height.
     - ``anilay::place_rows`` pads the nwells of a row and joins an nwell to
       one below it that lies closer than nwell.8 allows.
       ``tests/magic/placement.test`` (``unequal_pfets_padded``,
       ``rows_drc_clean``): two pfet rows of 1 um and 3 um with a pfet mirror
       above, nwell over the shorter cell up to the row's top, and no error
       in Magic's full rules. The OTA, whose row 2 mixes kinds under the pfet
       mirrors, passes ``drc`` in ``signoff run`` (commit 0d74860).
   * - R25
     - The output offset misses 30 mV. With ``vin`` at ``vcm`` and no
       mismatch the reading's deck settled at +33.7 mV at ff_hot and
       +21.7 mV at tt. At DC ``out`` moves by twice OTA1's offset and by
       4 mV (with C5 of 1 unit) for every fC that the switches leave on
       ``vg1`` in a period, and both plates of each switched capacitor
       opened on one edge, which left about 7.7 fC a period. With mismatch
       the doubled spread of OTA1 gave about 57 mV at ff_hot.
     - high
     - The virtual-ground-side switches open on cK and the signal-side
       switches on sK, whose falling edge the gate logic delays by 6.3 ns
       to 15.2 ns, and both phases' switches are open for at least 4.8 ns
       before the other phase closes (``study/lowpass/edges.sp``). The
       virtual-ground-side switches are the ``tgate_vg`` cell, an nfet of
       1/0.5 um and a pfet of 1.5/0.5 um, chosen over 1/1, 1/2 and the
       ``tgate`` cell's 2/4 for the least charge at the five CI corners. The
       lower-offset OTA1 and the 200-sample study are not built yet.
     - ``study/lowpass/rest.sp`` at the five CI corners
       (``doc/lowpass.rst``, 2026-12-26): at most 0.23 fC a period against
       2.09 fC with the ``tgate`` cell, and ``out`` at +0.72 mV to +4.21 mV
       without mismatch (+1.97 mV at tt, +4.21 mV at ff_hot). The study under
       mismatch stands as ``anilay:study:lowpass_offset`` in
       ``signoff/pending``.
   * - R26
     - A fit of the two-state model to 30 periods cannot give the response
       figures. Its gain at DC ranged from 0.915 to 1.063 and its f3db from
       19.15 kHz to 22.5 kHz with the step size and the time step, with
       residuals that voided every run, because the poles lie so near
       z = 1 that an error of 1e-4 in one coefficient moves the gain at DC by
       0.11%, and the charge released as ``phi2`` falls lies outside the
       model.
     - high
     - ``lowpass_step`` takes the gain at DC from the last sample of each
       80-period step and the other figures from the discrete Fourier
       transform of the sampled impulse response
       (``benches/measure/response.sp``). With the plan's units the ideal
       response still moves by 0.13% over the last ten samples of a step,
       so the units were changed to CA 23, CB 19, C1 2, C4 4, C5 2 and C6 4
       (0.025%). ``vin`` rests at ``vcm`` for 30 periods after the reset, so
       that the settling of ``out`` to its offset stays out of the first
       step. Tones at f3db and 100 kHz are the second simulation.
     - ``tests/tcl/response.test`` on synthetic second-order responses;
       ``signoff run signoff/lowpass.toml`` on the schematic at the five CI
       corners; the tones at tt agree with both steps within 0.011 dB
       (``study/lowpass/results.md``).
   * - R27
     - Presets by ``.ic`` cannot be made, because the kit's MiM capacitors
       are subcircuits in the extracted netlist and take no initial
       condition. Presetting ``v1`` and ``out`` alone put ``vg1`` and ``vg2``
       1.4 V below ``vcm`` at ss_hot.
     - medium
     - The step bench starts from reset and presets nothing. ``v1``, ``vg1``
       and ``vg2`` are to be labelled in the top cell of the layout, which
       is not drawn yet.
     - ``lowpass_step`` from reset at the five CI corners on the schematic
       (``signoff run signoff/lowpass.toml``); the labels stand with the
       layout under ``anilay:block:lowpass``.
   * - R28
     - CI passes its limit. A fault reruns its row at every point of the
       row, so the response runs would double, and at a 1 ns step the
       response runs alone would take about 36 minutes on 2 cores.
     - medium
     - One step run a corner carries both levels. The bench's largest step
       is 5 ns between the clock edges, which are breakpoints, with the gear
       method. Each run must take at most 3 minutes on one core and agree
       with a 0.5 ns run within a tenth of each row's margin, and CI for
       both blocks must end within 40 minutes on 2 cores.
     - ``study/lowpass/results.md``: 70.7 s to 76.6 s a run on one core at
       the five CI corners, and figures within 0.6% of each row's margin of
       0.5 ns runs at tt and ss_hot. The CI time on 2 cores is given in
       each closing note.
   * - R29
     - The gain falls below 40 dB at 3.0 V, 125 C and 1.2 times the
       reference. With ``out`` at ``vcm`` - 0.75 V the nfet mirror's output
       device M5 leaves saturation, and with ``out`` at ``vcm`` + 0.75 V the
       pfet mirror's output device M3a does: 38.76 dB at ff and 38.15 dB at
       ss with res and cap low (the crossings study of commit 8f9e7d3).
     - high
     - The lock makes both crossings CI corners of the gain and
       phase-margin rows, with the row ``dc_gain_low_supply`` of at least
       40 dB at the three output levels. The OTA is resized for them at the
       same current, because the settling row needs it: the pfet mirrors at
       1.85/3 um a finger (W/L 0.62 against 0.5) and the nfet mirror at four
       fingers of 0.6/3.75 um a device (W/L 0.64 against 0.43). Wider fingers
       of 1 um or more fall into a width bin of the kit's model with a higher
       output conductance and were not drawn.
     - ``signoff run`` of commit a19990a: 40.69 dB at ss_rc_low_iref_high
       and 41.38 dB at ff_3v0_hot_iref_high (least of the three output
       levels), 44.15 dB at the CI corners, phase margin 55.96 degrees or more
       at all seven corners (``doc/ota.rst``). The crossings study of the
       same commit meets every row at the other 14 crossings
       (``doc/crossings.rst``). The candidates and why the offset and
       phase-margin targets gave way are in ``study/ota_sizing/results.md``
       (R22).
   * - R30
     - With ``rst`` held high the kick fired in every ``phi2``: 70 uA to
       185 uA.
     - high
     - Two latches let it fire in the first ``phi2`` after ``pd`` falls
       only.
     - ``integrator_power`` holds ``rst`` five periods: 26.3 uA,
       ``signoff run`` of cf7540d.
