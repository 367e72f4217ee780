.. ----------------------------------------------------------------------
.. design_review.rst   Review findings on the plan and their tests
.. ----------------------------------------------------------------------

=============================
alder-leak design review
=============================

1. Scope
========

Before design work, the plan was put to a design review. The reviewers had only the
specification, the plan and the measured facts of the machine, and worked concrete cases in
ngspice on the kit. A second reading of the plan and the specification, without simulation,
added three cases on timing and scaling (section 3). The later work items each had a review of
their own before they were built (sections 4 to 7). Each finding is kept here with its failing case, its severity,
the fix and the test or run that covers it. A finding whose part is not built yet names the part
that will bring it, and its row stands in ``signoff/pending`` until then.

2. Findings of the first review
===============================

The findings are listed in the following table, most serious first. The pending row is given
where the test does not exist yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - dfrtp_1 RESET_B&CLK&!D&Q settled with the trapezoidal method: the source currents swap
       sign at every step up to 10 ms, and a window with no time point gives 0 from
       ``meas avg``, so two empty windows agree on 0 pW.
     - high
     - ``method=gear`` in the leakage deck. Windows are averaged by the tool on its own time
       points, at least 20 a window. An empty or short window fails, and so does a window whose
       power samples change sign.
     - Unit tests in ``spice::settle`` (empty window, 19 and 20 points, sign-alternating
       samples, 0.5 % and 0.01 pW either side). In ``make test`` this state settles at
       15.92 pW and matches its direct run within 0.01 %.
   * - 2
     - inv_1 with A high draws 1.511 pA from VPB and 4.6 fA through the pMOS channel, so a
       pMOS shift hardly moves the total and a hand check on the total passes for any shift.
     - high
     - Separate VPWR, VPB, VGND and VNB sources, every rail current recorded, direct runs
       compare each rail within 5 % or 1 fA. Hand check on inv_1's channel currents.
     - ``make wpe-hand-check`` compares inv_1's channel ratios under each scenario with
       r^(dVth / 10 mV) from a second run with one device moved by 10 mV (wpe_p3: pMOS -0.45 %,
       nMOS -0.00 %). The signoff fault ``dvth_exchange`` exchanges the two polarities' shifts
       of wpe_p3, and the hand check then fails (pMOS +134.5 %, nMOS -54.6 %), as do inv_1's
       direct runs on VPWR while each total stays inside its bound.
       ``tests/wpe_sign.rs`` holds the sign of the shift on inv_1.
   * - 3
     - nand2_1 !A&!B entered from A&!B: the stack node moves so slowly that windows at 1 us and
       10 us agree and 93.9 fW is written against an operating point of 62.0 fW.
     - high
     - Windows from 1 ms to 1 s. Direct runs take the value from ``op`` with ``.nodeset`` on
       every node, a second method that shows an early settle. The direct runs found one here:
       dfrtp_1 !RESET_B&!CLK&D&!Q agreed in power at 1 ms and 10 ms while its VPWR and VNB
       currents moved by 8 % and 28 % before 100 ms. Every state therefore runs all four
       windows, and the 1 s window is accepted only when it agrees with the 100 ms window in
       power and in each rail current (each rail's power within 0.5 % or 0.01 pW).
     - ``tests/early_settle.rs`` runs this case through the product's windows (21.2, 41.1,
       62.15 and 61.96 fW at 1 ms, 10 ms, 100 ms and 1 s) and matches ``op`` (61.98 fW) within
       0.5 %. Direct runs cover every state of dfrtp_1 and dlxtp_1, and a unit test holds the
       dfrtp_1 plateau.
   * - 4
     - On 2 cores, Phase 2 bisection on 7 by 7 grids for six cells and four scenarios, signoff's
       replays and the faults exceed 60 minutes.
     - high
     - A budget a stage, constraints on the kit's 3 by 3 grid, Phase 2 in CI on a fixed sample.
     - ``.ci/run`` on a clean clone with an empty HOME under ``taskset -c 0,1``. ``make test``
       prints each stage's wall time against its line of the CI budget, and the total. At
       71eaf5b it took 1,364 s against 55 min: build 206 s, unit tests 206 s, models 502 s
       (over its 8 min line), the checks 138 s, signoff runs 29 s and the planted faults 282 s.
       The Phase 2 line comes with Phase 2.
   * - 5
     - Doubling dfrtp_1's X19 length with ``alter`` stops ngspice, so the planted fault fails by
       a crash and not on value.
     - high
     - The patch edits the netlist text loaded into ngspice (``prepare_netlist``).
     - The signoff fault ``length_double`` (``tests/faults/length_double.patch``) doubles X19's
       length in ``prepare_netlist``. The cache key holds the filled deck, so every state runs
       again (``tests/netlist_key.rs`` holds the key change), no ngspice error appears, and
       ``make direct-nominal-sky130_fd_sc_hd__dfrtp_1`` fails on value: RESET_B&CLK&D&!Q is
       written as 17.9966 pW against 20.6114 pW from the direct run.
   * - 6
     - OpenSTA with ``create_clock`` on CLK warns and averages the two CLK states.
     - medium
     - A virtual clock, ``-digits 6``, any warning fails.
     - ``alder-leak opensta-states`` in ``make test`` on every written library. The test
       ``design_review_finding_6_clock_states_read_their_own_values`` reads RESET_B&CLK&D&Q as
       2.3891e-11 W and RESET_B&!CLK&D&Q as 1.96024e-11 W, each equal to its Liberty value, and
       holds every dfrtp_1 and dlxtp_1 pair that differs only in CLK or GATE apart.
   * - 7
     - A when swap between states 1.05 times apart is not seen by signoff, and the unit fault is
       not seen by an OpenSTA check that shares the unit.
     - medium
     - Swap dfrtp_1's lowest and highest states (12.43 and 23.89 pW). The unit row names signoff,
       kit leakage and direct runs.
     - The signoff fault ``when_swap`` (``tests/faults/when_swap.patch``) exchanges the when
       strings of those two states in the writer, and the nominal direct runs of dfrtp_1 fail on
       both (!RESET_B&CLK&!D&!Q written as 23.8910 pW against 12.4337 pW). The unit fault is
       row 11.
   * - 8
     - Yosys ``abc -liberty`` stops on a library whose only combinational cells are inv_1,
       nand2_1 and nor2_1.
     - medium
     - buf_1 joins the support cells.
     - ``make test`` maps ``synth/counter.v`` with ``dfflibmap`` and ``abc`` onto the merged
       nominal library (``alder-leak yosys-counter``, ``reports/counter.md``): every mapped cell
       must come from the library and the four flops must be dfrtp_1, and the mapped netlist
       must count through 20 cycles and reset in Icarus on the kit's Verilog models. A library
       without buf_1 fails with abc's "status B" named (``tests/yosys_counter.rs``).
   * - 9
     - The 50 % widening cited the hvt pMOS off-current, but the gap is well current, and a
       pooled median near 40 % leaves only ten points of margin.
     - medium
     - The kit report shows each state's rail split and the medians for all states and for Q
       low and high apart, with their margin.
     - ``reports/kit_leakage.md`` and the kit-leakage unit tests (a median of 50.1 % fails with
       the reason holding). The report also runs every state on the older model set and widens
       the bound only where that set misses the kit's table by more than 25 % too. The inv_1 row
       comes with the support cells.
   * - 10
     - sdfxtp_1 with Phase 2 tables passes 50 KB at 13 by 13 points with full-precision
       doubles.
     - medium
     - Six significant digits where figures are made, at most 12 points an axis, constraints on
       3 by 3.
     - Figures are rounded where they are made and the characteriser refuses a file of 50 KB or
       more. The sdfxtp_1 size run comes with Phase 2 (pending ``review:10``).

3. Cases of the second reading
==============================

The cases below were found by reading the plan, with nothing simulated. All three concern parts
that are not built yet, so no simulation could show them here. Each is held as a rule of the part
that will bring it, and the part's row in ``signoff/pending`` names the case.

.. list-table::
   :header-rows: 1
   :widths: 4 32 7 30 27

   * - #
     - failing case
     - severity
     - rule for the part
     - status
   * - P1
     - WPE clock-to-Q, setup and hold tables of dfrtp_1 under wpe_p3 have no accuracy check,
       because signoff replays the unshifted netlist and the direct runs measure leakage only.
       A missing shift or a 50 ps optimistic hold would pass.
     - high
     - Phase 2 brings independent ``ngspice -b`` timing runs with the scenario's shifts.
       CLK-to-Q is checked at points the fit never saw within 5 % or 2 ps, and capture is
       checked on both sides of each sampled setup and hold value, nominal and WPE.
     - Not built (rows ``build:phase2:clock_to_q`` and ``build:phase2:hold``).
   * - P2
     - Scaling a library from pF to fF leaves ``internal_power`` values alone, while their
       derived energy unit changes from pJ to fJ, so dynamic power reads 1000 times low.
     - high
     - Scaling converts every value in a derived unit, ``internal_power`` energy included,
       when the capacitance or voltage unit changes. A test reads the original and the converted
       library in OpenSTA and compares internal power.
     - ``make test`` scales the kit's tt library to ps, fF and pW and runs
       ``alder-leak opensta-compare`` on both: path timing and the power split must agree within
       one unit of the last digit printed at ``-digits 6``. The signoff fault
       ``scale_internal_power`` plants a scale that leaves ``internal_power`` alone, and the same
       command must then fail with "internal W differs".
   * - P3
     - No whole timed path is compared with a transistor-level run, so paths can miss the 10 %
       bound while every arc is within 5 % or 2 ps.
     - high
     - A CI check times fixed multi-stage paths (a flop launch through nand2_1 and inv_1 to a
       flop once Phase 2 exists) in OpenSTA and in ngspice on the transistor netlists, and
       fails above 10 %.
     - The support-cell paths are built: ``make test`` times three fixed paths in OpenSTA and in
       ``ngspice -b`` on the extracted netlists and fails above 10 % (the 0.65 ns class at most
       20 % with NLDM's measured error shown, ``reports/timed_paths.md``). The flop launch
       comes with Phase 2 (row ``build:phase2:clock_to_q``).

4. Findings of the second review
================================

Before the edit operations, the WPE scenarios, the other four cells and the ratio report were
built, one reviewer with only the specification, the plan and those work items looked for faults
at limits, errors and mode changes, and ran short ngspice cases. The findings are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 11
     - The leakage unit planted 1000 times off makes every cell miss the kit, so no merged
       library is written and the direct runs, which wait for it, never start. The fault is
       caught only by a failing build.
     - high
     - The direct runs depend on the per-cell files. kit-leakage prints every cell's median
       before it stops, and the fault is a command entry that expects that median.
     - The signoff fault ``leakage_unit`` (``tests/faults/leakage_unit.patch``) writes 1pW in
       every per-cell library while the values stay in nW. ``make -k kit-leakage
       direct-nominal-sky130_fd_sc_hd__dfrtp_1`` prints each cell's median (99.9 %) before
       kit-leakage stops with no passing cell, and the direct runs on the per-cell files fail on
       every dfrtp_1 state. ``tests/fault_patches.rs`` holds that every patch applies without
       fuzz.
   * - 12
     - The kit medians of the support cells are 44 % (inv_1), 25 % (nand2_1), 65 % (nor2_1) and
       136 % (buf_1). A two-state cell with one state free of VPB current cannot show the
       measured reason, so all four would be left out and the Yosys counter could never map.
     - high
     - A support cell whose leakage misses keeps its timing, and only its ``leakage_power``
       groups are left out and listed with the measured median.
     - ``tests/kit_leakage.rs`` holds a support cell just over and just under 25 %. The kit
       report lists inv_1's states and its median of 44.4 %, and ``left_out:leakage:`` rows in
       ``signoff/pending`` name the left-out groups. inv_1 joins the written libraries with its
       timing tables.
   * - 13
     - I(VGND) carries the VPB well current back to ground (9.06 of 9.14 pA in one dfrtp_1
       state), so it shows no WPE shift, and I(VPWR) alone holds nMOS junction current into VNB.
     - medium
     - The channel current is I(VPWR) - I(VNB), checked against I(VGND) - I(VPB) within 1 % or
       1 fA. I(VGND) is reported as the ground return.
     - ``alder-leak wpe-report`` fails on a state whose two channel figures differ by more
       than 1 % or 1 fA (``tests/wpe_report.rs``, unit tests either side of both limits), and
       compares inv_1's A-high channel ratio with an ``ngspice -b`` run that shifts the pMOS
       only, within 1 % (wpe_p3: 0.2772 against 0.2774).
   * - 14
     - Every installed corner file and the project's header use 1nW, so a leakage replacement
       that copies the text unconverted passes a test between such files.
     - medium
     - replace-leakage converts from the source's unit to the target's and is tested from
       sources in 1pW and 1uW.
     - ``tests/edit.rs`` replaces leakage in the kit's tt library from sources scaled to 1pW
       and 1uW, with one value converted by hand. ``make test`` reads the three replaced
       libraries in OpenSTA and holds each dfrtp_1 and dlxtp_1 state to the value of the
       nominal library within 0.1 %.
   * - 15
     - A cache keyed on the alter values alone hits when only a scenario's comment changed,
       or when a model file included by the combined models changed.
     - medium
     - The key hashes every file that ngspice opens, followed through ``.lib`` and
       ``.include``, and the scenario name and hash are read from the file when a library is
       written.
     - ``tests/characterise_cache.rs`` edits only a comment of a scenario file (every state
       hits, and the library and record carry the new hash) and changes one input (the
       scenario's states miss). ``tests/cache.rs`` changes an included model file, and the key
       changes.

5. Findings of the support-cell review
======================================

Before the combinational support cells and their timing tables were built, one reviewer with
only the specification, the plan and that work item ran short ngspice, OpenSTA, Yosys and
Icarus Verilog cases. The findings are listed in the following table. None of these parts is
built yet, so each stands in ``signoff/pending`` under its number.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 16
     - inv_1 and buf_1 switch their output in every state, and OpenSTA reads a missing pin
       capacitance as 0 without a warning. A six-stage path then times 161.2 ps against
       260.6 ps in ngspice.
     - high
     - Support-cell inputs are measured with the output switching, on the arc's own side
       state, and the writer refuses an input pin without a capacitance.
     - The writer refuses an input pin without a capacitance, or with one that is not positive
       (``tests/cell_group.rs``). inv_1's A is measured with the output switching (2.4236 fF
       rising, 2.4225 fF falling as written at nominal on the extracted netlist, and 2.0576 and
       2.0554 fF on the plain netlist, in ``reports/kit_leakage.md`` of the CI run at 71eaf5b),
       and a cell with storage is refused that method
       (``tests/capacitance_session.rs``). nand2_1 and nor2_1 take the same rule, which picks
       the arc's own side state. The timed paths of ``reports/timed_paths.md`` time the six-stage
       path of this case on the written library.
   * - 17
     - An inv_1 chain timed stage by stage with straight ramps misses the whole-path run by
       2 % at 0.1 ns up to 18 % at 1.5 ns into 0.5 fF, because of the next gate's Miller charge.
     - high
     - Fixed path cases (0.1 and 0.65 ns, 5 and 20 fF). OpenSTA is held to a stage-wise
       ngspice run within 10 %, and the whole path against the stage-wise run is reported.
       Only the 0.65 ns class may take one wider bound of at most 20 %.
     - ``alder-leak timed-paths`` times three fixed paths (a four-stage inv_1 chain, the six-stage
       path of row 16 and an eight-stage path through the B pins) at 0.1 and 0.65 ns and 5 and
       20 fF, both edges, in OpenSTA on the nominal library, in a whole-path ``ngspice -b`` run
       and stage by stage, and fails beyond the bounds (``reports/timed_paths.md``,
       ``tests/timed_paths.rs``). The NLDM error measured on the extracted netlists in that
       report is at most 5.9 % at 0.65 ns, under the 11 % found on the plain netlist here.
   * - 18
     - A header without ``lu_table_template`` and ``power_lut_template`` stops abc and makes
       OpenSTA warn on every table.
     - medium
     - One template a table kind in the header, each table with its own index.
     - The header carries ``delay_template`` and ``power_template``. signoff's liberty check
       (OpenSTA and Yosys read every written library with no warning) and the Yosys counter
       run on libraries whose tables name them.
   * - 19
     - Internal power taken as supply energy less the load's charge on both edges makes
       fall_power -588.7 fJ at 181 fF, and a hand check at heavy load cannot see a factor of 2.
     - medium
     - C V^2 is taken off on the output-rise edge only, and the hand check compares the
       internal part at the lightest load on both edges.
     - ``alder-leak power-hand-check`` compares inv_1's written internal energy at 0.01 ns and
       0.5 fF on both edges with an ``ngspice -b`` run of its own deck, within 5 % or 0.02 fJ.
       Its tests show that a doubled internal part, swapped edges and C V^2 taken on both edges
       each fail (``tests/power_hand_check.rs``).

6. Findings of the extracted-netlist and Phase 2 review
=======================================================

After pin capacitance and timing were moved onto the netlists extracted with capacitance from the
kit's layout and Phase 2 was laid out, one reviewer with the specification, the plan, the earlier
findings and the five work items looked for faults between the parts and ran short ngspice and
signoff cases on the extracted netlists. The findings are listed in the following table. None of
these parts is built yet, so each finding stands in ``signoff/pending`` under its number.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 20
     - Full Phase 2 in CI on two cores needs 660 constraint searches over four cases at about
       48 s each (8 s to load the models and 12 s for eight extracted dfrtp_1 instances over
       7 ns at a 2 ps step) and 176 CLK-to-Q rows at 23 s each. That is 8.8 and 1.1 CPU hours
       against the 60 minute limit, and the fixed sample of finding 4 had dropped out of the
       plan.
     - high
     - CI builds a fixed sample (dfrtp_1's arcs and hold at nominal and wpe_p3, with leakage
       and the support cells whole), and ``make`` builds the whole product. ``lib/`` holds the
       sample that signoff's rebuilt check compares, and ``make signoff`` signs off the whole
       product with its last lines given in each closing note.
     - ``.ci/run`` on two cores from an empty cache times every stage within its budget line.
       This comes with the Phase 2 sample (pending ``review:20``).
   * - 21
     - At a 0.01 ns clock slew, dfrtp_1's setup is 73.7, 145.1 and 187.4 ps and its hold
       -37.2, -104.1 and -138.4 ps at data slews of 0.01, 0.255 and 0.5 ns. A 3 by 3 table
       misses the midpoint by 14.5 ps (bound 7.3 ps) and 16.3 ps (bound 5.2 ps), and the direct
       runs would fail a correct table.
     - high
     - Constraint grids gain points by the between-point rule, up to 6 an axis.
     - The direct constraint run at a clock slew of 0.01 ns and a data slew of 0.255 ns, at
       nominal and under wpe_p3, comes with the Phase 2 constraints (pending ``review:21``).
   * - 22
     - Under wpe_p3 at 0.01 ns slews, dfrtp_1's hold moves by -0.94 ps and its setup by
       +4.6 ps. Four bisections that each stop at 1 ps can differ by 2 ps on a correct table,
       four times the 0.5 ps floor of the shift, and the step decides which hold decrease is
       the largest.
     - high
     - A constraint is the offset at which the delay crosses 1.1 times its value at a long
       setup, interpolated on a 2 ps sweep. The product and the direct runs use this definition
       in their templates alike.
     - The hold shift at (0.01, 0.01) ns under wpe_p3 is held within 0.5 ps, and a crossing
       between two sweep offsets is compared with its hand value. Both come with the Phase 2
       constraints (pending ``review:22``).
   * - 23
     - The 100 um met3 wire is 15.7 Ohm and 8.57 fF against inv_1's 8.5 kOhm drive. A factor
       of 2 on the wire's R therefore moves the Elmore check by 0.09 %, which passes a 10 %
       bound.
     - medium
     - The R and C of the wire netlist are each checked against the LEF arithmetic within 1 %,
       by a DC run and a charge run.
     - The per-micrometre figures are compared with hand values from a LEF fixture, and a wire
       with one segment's R doubled must fail. Both come with the inverter-chain study (pending
       ``review:23``).
   * - 24
     - ``lib/`` and ``reports/`` hold 196 KB. Full Phase 2 tables in four libraries (about
       270 KB) and point-by-point shift reports (about 150 KB) would pass the 300 KB budget
       twice over.
     - medium
     - ``lib/`` holds the CI sample. Reports give summaries, and point-by-point tables go to
       ``build/`` as CSV.
     - The size of ``lib/`` and ``reports/`` is stated in each closing note of Phase 2
       (pending ``review:24``).

7. Findings of the review of the room for Phase 2
==================================================

The plan gained a repair of CI time, a CI sample of two cases and the shifted netlist through
which signoff replays every scenario library, and Phase 2 was filed again on it. One reviewer,
with the specification, the plan, the earlier findings and the four work items, looked for faults
between the parts, rebuilt the tool at two paths, ran signoff's lock and replay on scratch copies
and compared a derived special_nfet_01v8 with ``alter``. The findings are listed in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 25
     - With the plan's unit costs, dfrtp_1's hold of D at nominal and wpe_p3 on the 3 by 3 grid
       is 36 searches, about 14 min on two cores before added points, and CLK to Q, RESET_B to
       Q and the left-out cells' shift sample add about 11 min more, against a Phase 2 line of
       15 min. Other lines were already over by measurement, and the work items' CI targets
       disagreed with finding 4's 45 min.
     - high
     - CI runs nominal and wpe_p3 only, one make variable (``TEST_CASES``) naming them. Every
       stage has a line of the CI budget, 52 min in all, which ``make test`` prints without
       failing on time. The first table of each Phase 2 kind is timed before the rest is sized.
     - ``tests/makefile.rs`` holds that ``make test`` names no other case. The stage lines are
       printed by every ``make test`` (row 4). The Phase 2 sample and the timing of its first
       tables come with Phase 2 (pending ``review:25``).
   * - 26
     - The level-0 fault rebuild took 3.5 s only in place. signoff plants each fault in a copy
       at a new path, where incremental data does not carry, so the patched rebuild took 20.2 s
       there (45.2 s for the first build), and the incremental data added 205 MB to every copy.
     - high
     - The cargo profile ``fault`` inherits release at optimisation level 0 without incremental
       data, and the release profile writes none either. The build stage makes the profile's
       first build, so that every copy carries the compiled dependencies. Each fault's command
       makes only the cases and cells that its checks read.
     - signoff's own log of each planted fault (``build/signoff/alder_leak/faults/NAME/``)
       gives the patched rebuild at its new path. In the CI run at 71eaf5b each took 30.7 to
       32.2 s on one core at level 0, and the faults 282 s in all, against 102 to 182 s a
       rebuild at level 1 and 737 s in all in ``signoff run signoff/alder_leak.toml --only
       faults`` on two cores at 051d801.
   * - 27
     - The drawn miss row ``draw:...`` failed ``signoff lock``, and listing a between-point shift
       miss without failing contradicted the plan's verification table, which holds the shift
       bound at unseen points.
     - high
     - Scenario tables are checked between grid points on value and shift like nominal's, and a
       miss grows the shared grid. Until then a miss stands under a locked ``miss:`` row, and
       the drawn point joins the direct timing runs' fixed points.
     - The drawn point (nor2_1 B to Y at 1.3403 ns and 16.888 fF) is a fixed point of
       ``alder-leak direct-timing`` (``tests/direct_timing.rs``), and every listed miss stands
       under a ``miss:`` row with its measured error. The scenario grid growth comes with
       Phase 2 (pending ``review:27``).
   * - 28
     - The planted ``hold_setup_swap`` needs a setup table that the CI sample would not hold, so
       the fault would change nothing, and the path scripts ran on each merged library built,
       two of which had no dfrtp_1 arcs.
     - medium
     - The hold fault reverses the sign of the hold of D, a table that the sample always holds,
       and scripts and reports iterate over the CI cases.
     - The checks of ``make test`` run on nominal and wpe_p3 only (``tests/makefile.rs``). The
       hold table and its fault come with Phase 2 (pending ``review:28``).
   * - 29
     - ``lib/`` and ``reports/`` held 242 KB, not 196 KB. A committed copy of the whole product
       and seven more reports would pass the 300 KB budget, and ``make signoff`` on the whole
       product would compare it with the sample and fail.
     - medium
     - ``lib/`` holds the sample's nominal library. The whole product has no rebuilt view, and
       ``make test`` prints the size of ``lib/`` and ``reports/``.
     - ``make test`` ends with the size line (235,297 bytes in the CI
       run at 71eaf5b, 250,735 bytes with the two direct timing reports that ``make`` adds). The whole product's configuration
       without a rebuilt view comes with Phase 2 (pending ``review:29``).
