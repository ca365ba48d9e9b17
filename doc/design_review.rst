..  ===========================================================================
..  doc/design_review.rst  faults found in the plan, and their cover
..  ===========================================================================

Design review
=============

1 Findings
----------

The plan of the library was reviewed before any design work, by reviewers who had no part in it
and worked concrete failing cases through it. The table below keeps every finding with its
failing case, its severity, the fix taken into the plan, and the test or run that now covers it.
A row whose part is not built yet names the build step that will cover it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The stages of CI (characterisation, two flows, three sign-off runs) came near 60 minutes on
       2 cores, against a 60-minute limit.
     - high
     - A stage table that sums to under 60 minutes, and every stage's time printed by CI.
     - .ci/run prints the time of each stage of ``make test`` (set-up, views, lock, pytest,
       signoff) and the total.
   * - R2
     - Every side state of every arc over the 7 x 7 grid at three corners needs about 47,000
       transients for the first four cells, an hour on 2 cores.
     - high
     - Screen each side state at five grid points, then sweep the full table for the slowest and
       any within 5% of it.
     - tests/test_char_states.py gives unequal side-state results in both orders and fails if
       the faster one is kept; the arcs check of ``signoff run signoff/zc.toml`` re-simulates the
       slowest side state of every table of zc_xnxo2_1 at three corners.
   * - R3
     - signoff repeats the accumulator's bench for gate simulation and 50 mutants, so a 40 s bench
       costs about 40 minutes per variant.
     - medium
     - All bench runs together under 4 s, and the kit reference run with --only timing,layout.
     - The accumulator (build step 5).
   * - R4
     - signoff's routed check needs a block that uses every row cell, and the accumulator uses only
       the first four.
     - medium
     - A third accumulator variant at the release that uses every cell.
     - The release.
   * - R5
     - Two on-grid Metal2 access points need about 0.68 um of Metal1 along x, and several kit pins
       have one, so 90% over the whole block is out of reach.
     - medium
     - The 90% is counted over the library's own pins, and the template fixes the pin width and
       the site-edge track grid.
     - tests/test_template.py (the pin rule) and tests/test_pins.py, which holds every signal pin
       of zc_xnxo2_1 to two tracks of the grid.
   * - R6
     - The IHP platform never adds ADDITIONAL_LIBS to its Liberty lists, and an adder map given as
       ADDER_MAP_FILE never matches.
     - high
     - ADDITIONAL_TYP_LIBS, ADDITIONAL_SLOW_LIBS and ADDITIONAL_FAST_LIBS, and the map through
       SYNTH_OPERATIONS_ARGS.
     - The accumulator (build step 5).
   * - R7
     - A locked pending list accepts only rows that narrow a locked one, so a failing own case
       could not be listed.
     - medium
     - The lock holds zc:*, acc16:* and miss:*, and every open item is listed by narrowing.
     - ``signoff lock`` in ``make test``, on the narrowed rows of signoff/pending.
   * - R8
     - Bits 8 to 15 ripple through eight transmission gates with no restoring stage, and NLDM
       tables summed stage by stage can be three times optimistic.
     - high
     - A signoff bench of the extracted 8-bit chain at typ and slow, a [[spec]] row bounding its
       gap to OpenSTA, and the clock taken from the larger.
     - The chain bench carry_chain in signoff/zc.chain.toml: zc_cinv_2 and four zc_fa20c_1 from
       their extracted netlists at typ, slow and ss at -40 C, and the row chain_sta_ratio, which
       holds the bench to at most 1.10 times OpenSTA's figure for the same path. The row fails
       (1.97 at typ, 1.94 at slow) and stands in the pending list.
   * - R9
     - The kit's technology LEF differs from the one ORFS reads, and signoff requires the routed
       database to match platform.lef.
     - high
     - platform.lef lists exactly ORFS's LEFs in its order, and a test compares the list with the
       flow's config.mk.
     - The accumulator (build step 5).
   * - R10
     - VDD follow-pins on the 7.56 um row edges would short a VSS-VDD-VSS cell. Not reproduced in
       a floorplan run, where every double-height row starts at a VSS boundary.
     - low
     - check_power_grid after the PDN step, and no planted fault relies on a stale routed block.
     - The double-height slice (build step 4).
   * - R11
     - In a control loop ngspice prints a failed measure and goes on, so a non-converged point
       could ship as a number.
     - high
     - One labelled line per point, every index once with a finite value, and any failure fails
       the cell.
     - tests/test_char_logs.py runs the parser on one ngspice log of each failure kind in
       tests/cases/ and requires each to fail.
   * - R12
     - Liberty characterised on klayout-pex's netlist while signoff re-simulates the one that
       ``signoff extract`` writes.
     - high
     - Liberty from signoff's netlist, the delay matrices from klayout-pex's.
     - zc/char simulates build/extracted/CELL.spice, the netlist of ``signoff extract``, and the
       arcs check passes on it. The delay matrices on klayout-pex's netlist are not built yet.
   * - R13
     - No step wrote the specify delays, which the specification takes from Liberty.
     - medium
     - The characteriser writes the specify block, and [[rebuilt]] covers it.
     - tests/test_char_views.py (every specify path takes the stated table point) and the
       [[rebuilt]] entry of cells/*/*.v.

2 Second review
---------------

A second reading of the plan and the specification, with no simulation, raised three more cases.
Each was checked by the shortest run that shows it, and each held. The two chain figures below
come from benches/review/chain_s_load.sp, a schematic estimate at slow_1p08V_125C (``ngspice -b``
with the kit's .spiceinit), whose propagating bit is a carry transmission gate of 0.74/1.12 um and
a sum stage of 0.40/0.62 um with its S pass devices gated by the carry node.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In a propagating bit the sum transmission gate hangs S, its wire and the flip-flop's D pin
       on the carry node, and the chain bench leaves S unloaded. With 5 fF on every S the 8-bit
       segment (sg13g2_inv_2 and eight bits) slows from 1.06 to 1.58 ns falling and from 1.28 to
       1.90 ns rising.
     - high
     - The chain bench loads every S with the Liberty max_capacitance of S, which is set to cover
       the routed S net and the flip-flop D pin, and the chain gap row and the clock use that
       loaded run.
     - The whole-path study loads every S with 3 fF of net and a real D pin
       (``benches/carry_path/study.py``, "Whole carry path", section 2.1), and the chain bench
       carry_chain does the same on extracted cells (``signoff sim signoff/zc.toml
       carry_chain``).
   * - S2
     - The critical path holds two pass-gate segments, and the bench covers only the second. The
       first (sg13g2_nand2_2 and seven bits) takes 0.95 to 1.00 ns unloaded and 1.40 to 1.48 ns
       with loaded S, as much as the second.
     - high
     - The clock is the larger of OpenSTA's whole carry path from flip-flop to flip-flop and a
       slow-corner simulation of that routed path with bits 1 to 15 propagating.
     - The whole-path study times the carry from the launching flip-flop's clock to the
       capturing flip-flops over every launching bit (``study.py NAME --screen`` and
       ``--from-screen``, "Whole carry path", section 3.3). The routed path is not built yet
       (build step 5), and its rule stands in the pending row of acc16.
   * - S3
     - The characterisation of four cells, let alone nine, does not fit the CI budget. zc_xnxo2_1
       alone takes 245 s on 2 workers, and the projection for the first four cells is about
       290 minutes against 12.
     - high
     - Each transient walks every input transition of one load, rising and falling. Further
       levers are listed in the report on characterisation time.
     - Still open. The characterisation stage of .ci/run prints the time of every cell, and
       "Characterisation time" (sections 2 to 4) gives the three drawn cells at 20.4 minutes on
       2 workers and the projection for all nine cells at about 193 minutes. The miss
       characterisation_budget stands in the pending list with its figures.

3 Review of the changes
-----------------------

The changes that the second review brought into the plan (the S rows above, the characterisation
method of zc/char and the specify block written from Liberty) were reviewed once more, apart from
their design and from the specification, the plan and the changes alone. The runs of that review
were schematic models at slow_1p08V_125C unless a row says otherwise. The table keeps every fault
that was shown with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The max_capacitance rule of the characteriser gives S of a full adder about 22 fF edge by
       edge or about 213 fF at 1.263 ns, far from the 5 fF that S1 expects. Loaded with 213 fF
       on every S, the 8-bit segment would take 19 to 27 ns.
     - high
     - The S load is stated once, as the routed S net plus the flip-flop D pin with a margin, for
       the bench and for Liberty alike. The transition rule only bounds it, taken over the input
       transitions below the largest, so the result no longer hinges on the few ps by which a
       pass output exceeds 2.5074 ns at the largest input transition.
     - zc/char takes the rule over the smaller input transitions now. The whole-path study
       states the S load once (3 fF of net and the D pin of sg13g2_dfrbpq_1, "Whole carry path",
       section 2.1), and zc_fa20c_1's Liberty takes it as the max_capacitance of S (build step 2,
       second half).
   * - F2
     - The pass-gate chain is slowest cold. The whole path with bits 1 to 15 propagating and
       5 fF on every S takes 4.73 ns rising at ss, 1.08 V and 125 C, and 5.39 ns at -40 C, while a
       kit nand2 chain moves by 1%. OpenSTA has only the kit's slow and hot Liberty.
     - high
     - The chain bench and the whole-path simulation also run at ss, 1.08 V and -40 C, and the
       clock takes the worst corner.
     - The whole-path study runs every candidate and the kit-only mapping at 125 C and -40 C
       (``study.py NAME``, "Whole carry path", sections 3 and 4), and the chain bench's row
       chain_delay_cold runs the extracted chain at -40 C. The routed path is not built yet
       (build step 5), and its rule stands in the pending row of acc16.
   * - F3
     - S15 arrives with a transition of 2.49 to 2.52 ns, where the flip-flop's setup is 0.39 to
       0.83 ns. A clock taken from clock-to-D arrival comes out 10 to 15% short.
     - medium
     - The simulated figure is the shortest period at which the capturing flip-flop stores the
       right sum.
     - The whole-path study searches that period on a 5 ps grid with real flip-flops at launch
       and capture ("Whole carry path", section 2.3; tests/test_carry_path.py holds the search to
       a case one step short). The routed path is not built yet (build step 5).
   * - F4
     - With S loaded, the zc carry path from clock to S15 takes 4.10 to 4.73 ns at slow, against
       3.17 ns from clock to D for the same accumulator mapped onto kit cells only. A repeater
       every 4 bits and an isolated S bring it to 2.51 to 2.86 ns.
     - high
     - A whole-path schematic is timed against the kit-only mapping before the full adder's
       layout, starting from a repeater every 4 bits and an isolated S. If the zc variant still
       loses, the comparison is listed as a miss.
     - The whole-path study ("Whole carry path", section 5). With the carry-in-1 cases of row D1
       no chain that keeps the paper's bit beats the kit by more than the model's error, and the
       lowest chain isolates S (section 7 below). The miss carry_path_beats_kit stands in the
       pending list, and the routed comparison (build step 5) in the pending row of acc16.
   * - F5
     - The characterisation measured in S3 leaves CI at about 333 minutes against 60. ngspice
       starts in 0.19 s and seven loads in one deck save only 15%, so the number of runs must
       fall.
     - high
     - Pick each arc's side state from the delay matrices or from one short screening run, and
       measure again on the two-bit slice.
     - Still open, with S3. The screening decks now walk every stimulus of a cell in one
       transient a point (tests/test_char_walks.py), and the cost of a point is recorded for
       every corner in the characteriser's records.
   * - F6
     - The D pin of sg13g2_dfrbpq_1 is 1.345 fF in the kit's slow Liberty, not 2.3 fF, which is
       the clock pin's fall capacitance.
     - low
     - 1.35 fF is quoted.
     - The pending row of zc_fa20c_1.

4 Review of the first cell
--------------------------

The views of zc_xnxo2_1 were then run the way a user's flow and an independent deck would read them:
an own ngspice deck at a grid point and between grid points at typ and slow, yosys-abc, and a small
block of 22 cells through ORFS to detailed routing. Four defects came out, each repaired in the
characteriser or the LEF writer that every later cell shares.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - In the A arcs the side state in which the output follows A through a transmission gate has
       the shorter delay and the slower edge. Screening on delay dropped it, so A to XN fall at
       0.9 ns and 0.14 pF read 830 ps in Liberty against 1114 ps simulated.
     - high
     - Side states are kept on delay and on transition apart, and each table point takes the
       largest delay and, separately, the largest transition over the kept states.
     - tests/test_char_states.py (two states, one slower in delay and the other in transition,
       in both orders) and test_a_to_xn_fall_transition_between_points in
       tests/test_char_second_way.py, which interpolates the rebuilt Liberty at 0.9 ns and
       0.14 pF and compares it with a separate deck.
   * - H2
     - yosys-abc aborts (exit 134) on every Liberty file, because tables of 13 x 9 and 13 x 13
       indices name the 7 x 7 template, so ORFS synthesis stops for any design that reads the
       library.
     - high
     - A template for every distinct pair of indices, named by its sizes.
     - tests/test_abc_read.py reads each committed file beside the kit's of the same corner and
       requires every cell in the listing, and fails on the two bad cases of tests/cases/.
   * - H3
     - No LEF pin carries ANTENNAGATEAREA or ANTENNADIFFAREA, so the router's antenna check
       cannot see a net that ends on a zc input.
     - medium
     - zc/lef.py computes both from the layout on each pin's net and writes them in the kit's
       syntax.
     - tests/test_lef.py, with the gate area of A compared with the PCell's device sizes.
   * - H4
     - With 23.4 fF on X and XN, A's driver supplies about 29 fF of charge over an edge, against
       7.3 fF in Liberty. The same holds for B on one edge in each side state, because X follows
       B through one pMOS when A is 0 and XN through one nMOS when A is 1.
     - medium
     - The characteriser measures every input's charge at 23.4 fF, and the datasheet states it
       for each input whose driver carries the output's load. The accumulator's clock comes
       from a whole-path simulation.
     - tests/test_char_pass_load.py (the rule) and tests/test_datasheet.py (the row). The
       whole-path simulation comes with the accumulator (build step 5).

5 Review of the changed plan
----------------------------

Sections 7 to 10 of the plan changed after the first cell (walk decks, a load index for each cell,
a template for each index pair, the whole-path study and the budget). One fresh reviewer read the
specification and the changed plan alone and showed five faults, each now fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - zc_fa2c_1 has 16 side states an input. Screening each at five points costs about 1,650
       worker-seconds, 14 minutes on 2 workers for one cell against 10 minutes for four.
     - high
     - Side states that differ only in inputs outside the arc's path are screened as one group,
       and the tie is confirmed once. zc_fa20c_1's measured time sets the slice's index before
       it is drawn.
     - zc/char groups side states by the inputs that the output reads and confirms each tie at
       one point (tests/test_char_cells.py, test_states_outside_the_path_form_one_group, and
       tests/test_char_walks.py, the tie tests). zc_fa20c_1 has no such group, so the slice
       (build step 4) is the first cell to use it.
   * - C2
     - The chain is slower at ss, 1.08 V and -40 C than at 125 C, while Liberty, the flow and the
       kit comparison are hot. A clock from the hot figure would miss by about 0.2 ns.
     - high
     - The chain bench and the routed path are simulated at -40 C too, the clock takes the
       largest, and the kit side at -40 C is simulated from the kit's SPICE cells.
     - The whole-path study simulates the kit-only mapping at -40 C from the kit's SPICE cells
       (``study.py kit``, "Whole carry path", section 4.3), and the chain bench runs the extracted
       chain at -40 C (row chain_delay_cold). The accumulator (build step 5) follows.
   * - C3
     - A window of 0.15 ns + 45 ns/pF x load ends 195 ps after a fast ramp at 1 fF, while an arc
       of the slice through the XOR module and two pass stages reaches 80% later at slow.
     - medium
     - The window is set per cell and corner, a point fails unless every output and pass node is
       within 2% of its rail at the window's end, and the 1% check against a 1 ps reference is
       repeated on the slice at slow.
     - zc/char fits the window to every screened settle time for each cell and corner, and
       fails a point whose output or listed node ends its window off its rail
       (tests/test_char_walks.py, test_walk_still_moving_at_the_window_end_fails). The check
       against a reference step of 0.5 ps is benches/walk_accuracy.py, run on zc_xnxo2_1 and
       zc_cinv_2 at typ and fast, where a step of 1 ps once stopped a reference at fast. Sharp
       output edges inside slow input ramps break the 1% limit (zc_cinv_2 up to 5.5% at typ and
       18% at fast, the B arcs of zc_xnxo2_1 up to 14.5% at fast), and the cases stand in the
       pending list as misses. The slice at slow follows (build step 4).
   * - C4
     - The release column of the budget summed to exactly 60 minutes and left out the third
       accumulator flow.
     - medium
     - The flows row holds three variants, characterisation is held to 15 minutes, and the total
       is 54 minutes.
     - .ci/run's stage times. The release column is checked at the release.
   * - C5
     - yosys-abc exits 0 on a missing file and on a template it cannot find, and refuses a
       library of fewer than three cell classes, so neither its exit status nor a read of our
       file alone proves anything.
     - medium
     - Each file is read with the kit's of the same corner, the library is printed, and every zc
       cell must be listed with no "cannot" or "failed" line.
     - tests/test_abc_read.py (this repair).

6 Review of the carry-path choice
---------------------------------

The whole-path study ("Whole carry path") chose a chain of two-bit slices with a bypass gate over
each four bits, a drive-4 and drive-8 repeater in front of each group, and doubled series pairs in
the bit. Since that changes the plan in the repeater, the cells and the map, one fresh reviewer
read the specification, the plan and the proposed change alone, and ran the study's own bench with
one added case type. The runs were schematic estimates at ss and 1.08 V.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Every case of the study launches with a carry-in of 0. With a carry-in of 1 and A of bit 3
       falling (pkill3: din 0xFFF7, acc 0x000F to 0x0007), bit 3's series pMOS pair fights the
       drive-8 repeater through both bypass gates until the group enable falls, and the chosen
       chain takes 2.395 ns at -40 C. The kit mapping over all 62 cases takes 2.355 ns (pprop6),
       so the chain is 1.02 of the kit, not 0.94.
     - high
     - Every carry-in-1 case enters the study for every candidate and the kit at both corners,
       and the choice is made again. If nothing beats the kit, the comparison is a listed miss.
     - The study's second round ("Whole carry path", section 3.4) screened every carry-in-1 case
       at -40 C for five chains and the kit, and searched the latest at both corners.
       quad_strong_pairs takes 2.405 ns at -40 C (pkill3), 1.02 of the kit. No chain is shown to
       beat the kit (section 7 below), and the miss carry_path_beats_kit stands in the pending
       list.
   * - D2
     - A net driven by both the upper slice's COUT_N and the group gate's output stops ORFS
       synthesis: Yosys's ``check -assert`` reports multiple conflicting drivers, and zc/char has
       no three-state support.
     - high
     - The group's COUT_N keeps one driver, either the group gate drawn inside one four-bit cell
       or an upper-slice variant, or a kit mux2 selecting by the group enable.
     - The slice (build step 4). The rule stands in the pending row of zc_fa2c_1.
   * - D3
     - With the new map the architecture's 8-bit chain bench (zc_cinv_2 and four slices, every bit
       propagating) is a circuit the accumulator never builds, and with every bypass on it times
       the gates rather than the ripple that sets the period.
     - medium
     - The bench times the segment that is built (repeater, the group, the next repeater) from
       extracted cells, at bit 0 and at the group's first bits with both carry-in values, and the
       routed-path simulation uses the same cases.
     - The chain bench (build step 3) on zc_fa20c_1 bits, and its group form with the slice
       (build step 4).
   * - D4
     - The drive-4 and drive-8 repeater is device for device sg13g2_inv_4 and sg13g2_inv_8, and
       neither the dropped 8-bit spacing of zc_cinv_2 nor the cells beyond the specification's four
       stand in the pending list.
     - medium
     - Mid-chain repeaters are mapped to the kit's inv_4 and inv_8, kept by dont_touch, and the
       departures from the specification stand in pending rows.
     - The pending rows of zc_cinv_2 and acc16.
   * - D5
     - The budget of architecture section 10 is not recomputed. A slice of 56 transistors and 17
       arcs needs about 2,310 worker-seconds of screening alone, 19 minutes on 2 workers against
       10 for the whole stage.
     - medium
     - The stage is budgeted again on the real cell list before the slice is drawn, and the miss
       stays listed.
     - "Characterisation time" and the pending rows of zc_fa2c_1 (design review S3, F5).
   * - D6
     - The study simulated the four-bit group as one subcircuit, so the mid carry and the two
       slice enables carried 0.5 fF instead of the 1 fF of a net between cells (+7 to +9 ps).
     - low
     - Nets between cells carry the study's inter-cell estimate.
     - benches/carry_path/circuits.py puts the inter-cell estimate on the group's inner nets
       (tests/test_carry_path.py, test_group_nets_between_slices_carry_a_carry_node_wire), and
       the second round's searches of quad_strong_pairs ran with it (kill4 moved from 2.030 to
       2.039 ns in the screen at -40 C).

The change is therefore taken in part. The doubled series pairs of zc_fa20c_1 stand, since the
bit is drawn at the study's sizes. The slice, the group gate, the repeaters and the map wait for
the second round of the study and for the slice step, with the fixes above as their rules.

7 Review of the second choice
-----------------------------

The study's second round added every carry-in-1 case and then proposed quad_direct_isolated, a
chain whose bit isolates S from the carry node (22 transistors), with the group enables one gate
deep. Since that departs from the specification's cell, one fresh reviewer read the
specification, the plan, the rows above and the changed study alone. The reviewer's runs used
decks of its own around the study's chain netlists, checked first against three of the study's
figures, at ss and 1.08 V. Rows marked argued were not run.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The margin of the proposal over the kit (45 ps, 2% at -40 C) equals what the drawn bit's
       parasitics add. With every bit of quad_strong_pairs replaced by the klayout-pex netlist of
       zc_fa20c_1 (1.6 fF on X and XN against the estimated 0.5 fF), pkill3 at -40 C went from
       2.405 to 2.450 ns. The kit side runs on schematic cells too.
     - high
     - Time both sides on extracted netlists, the kit's cells extracted by the same klayout-pex
       run, before any bit or slice is redrawn.
     - Not built. The choice is left open ("Whole carry path", section 5), and the rule stands in
       the pending row of zc_fa2c_1.
   * - E2
     - quad_strong_direct, the same slice and group with the paper's bit, was dropped on its
       carry-in-1 screen, which arrived 9 ps after the kit's. The step from last arrival to
       period is 0.18 ns for paper-bit chains and 0.23 ns for isolated ones, so the screen
       favours the isolated chains. Searched, it lies below the kit on pkill3 and kill4.
     - high
     - Search quad_strong_direct over its latest cases at both corners, and weigh the remaining
       margin against the departure.
     - The study's searches of quad_strong_direct ("Whole carry path", sections 3.4 and 5). The
       paper's bit stays, and the isolated bit is not taken.
   * - E3
     - The group gate drives the upper slice's COUT_N net, so Yosys's ``check -assert`` fails on
       the chosen wiring with multiple conflicting drivers (row D2 again). The gate's pass pins
       are bidirectional, which zc/char cannot characterise.
     - high
     - Choose the group's form (one four-bit cell, or an upper slice that holds the group gate)
       before the slice is drawn, and time exactly that form.
     - Not built. The rule stands in the pending row of zc_fa2c_1.
   * - E4
     - The change names only the bit as a departure, while zc_fa2c_1 gains EN and EN_N outputs
       and the group gate is a fifth row cell. Argued.
     - medium
     - Every departure stands in a pending row of its own.
     - The pending rows of zc_fa2c_1 and acc16 name the enable pins and the group gate.
   * - E5
     - The isolated bit's inverter took the names MN10 and MP10, which hold the second stacks of
       zc_fa20c_1, and the study's schematic check reads the paper's bit only, so the study stops
       once a CDL holds the isolated bit.
     - medium
     - Name the inverter apart from the stacks, and read the isolated form in the check with a
       test.
     - The inverter is named MN12 and MP12 ("Whole carry path", section 5.1). The check's reader
       is not built, since the isolated bit is not taken.
   * - E6
     - The proposal leaves no instance of the drawn zc_fa20c_1 in the map, so its views, faults
       and chain bench would describe an unused cell. Argued.
     - medium
     - Reopen step 2, or keep the paper's bit.
     - The paper's bit is kept, and zc_fa20c_1 stays on bit 15 and in the slices.
   * - E7
     - The isolated bit, a slice with EN and EN_N and the group gate bring the first cells to
       about 87 minutes of characterisation on 2 workers against 77 projected and 10 budgeted.
       Calculated, not run.
     - medium
     - Add the new cells to the projection and to the miss.
     - "Characterisation time", section 4, and the miss characterisation_budget. The group gate
       is counted once the cell's form is chosen.
   * - E8
     - With every S and cout net at 4.5 fF instead of 3 fF, the proposal moved by 50 ps and the
       kit by 30 ps at -40 C, so the margin fell to 25 ps.
     - low
     - The routed-path simulation uses the routed S loads, and the chain bench loads S as the
       block does.
     - The accumulator (build step 5). The rule stands in the pending row of acc16.
   * - E9
     - pkill3 with acc bits 8 to 15 also falling put S14 of the proposal 11 ps later than pkill3
       alone. The kit was not run with such vectors.
     - low
     - Add vectors with the upper bits falling to the screens of the chosen chain and the kit.
     - Not built. The rule stands in the pending row of acc16.
   * - E10
     - The chosen chain was not screened at 125 C, and the time-step check was not run on it.
       Argued.
     - low
     - Screen at 125 C and run the time-step check on the worst case.
     - Not built ("Whole carry path", section 7). The rule stands in the pending row of
       zc_fa2c_1.

The change is not taken. The carry-in-1 cases and the enables one gate deep stand, the paper's bit
stays as drawn, and the choice between the two bits waits for extracted netlists on both sides.

8 Faults found in use
---------------------

Faults that came out after the first three cells were characterised are kept below, one row each,
with the test that now covers them.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - 600 fF on COUT made zc_cinv_2's CIN_N to COUT_N 974 ps against 69 ps in Liberty, and
       every two-output table held for equal loads only.
     - high
     - A stage for each output of zc_cinv_2, and every table the worse of the other output at
       1 fF and at its max_capacitance.
     - tests/test_single_edges.py and tests/test_char_other_loads.py.
   * - U2
     - Edges began 2 ns into their side state, so zc_fa20c_1's CIN_N to COUT_N read 68 for 82 ps
       (A=1 B=0, typ) and 160 for 196 ps (A=0 B=1, slow).
     - high
     - Every edge from its side state's operating point.
     - tests/test_single_edges.py.
   * - U3
     - Every datasheet gave input capacitance as charge over swing, silent that it is the mean
       of the extreme side states. CIN_N of zc_fa20c_1 draws 13.04 fF at worst, against 7.17 fF.
     - medium
     - Section 3 says what the figure is and gives each pin's worst state beside it.
     - tests/test_datasheet.py.
