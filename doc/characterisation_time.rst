..  ===========================================================================
..  doc/characterisation_time.rst  cost of characterisation against the CI budget
..  ===========================================================================

Characterisation time
=====================

1 Method
--------

zc/char characterises a cell one input edge at a time. Every edge is a transient analysis of its
own, which starts from the DC operating point of its side state with the switching input at its
starting level, so no edge inherits the charge that an earlier edge left on a node. One ngspice
run (a deck) loads the netlist once and runs, from a control block, the edges of one input in
one side state at one set of loads over every input transition, rising and falling, so one run
fills a row of a table for both edges. A screening deck for each grid point runs every input in
every side state, and side states that differ only in inputs outside an arc's path are screened
as one group (design review C1). Every side state within 5% of the worst on delay or on
transition is kept, the two judged apart (H1). The window after each ramp is fitted to the
screening runs of each cell and corner (C3). Each cell gets its own load index, and loads are
added where a table bends. Every point of a table is run twice, with the other output at the
index's smallest load and at its max_capacitance, and takes the worse of the two, so the
screening and the tables of a two-output cell cost about three times as many runs as with one
load on both outputs.

2 Measured time
---------------

The three drawn cells were characterised at their three corners by ``make lib WORKERS=7``, which
runs ``python3 -m zc.char zc_xnxo2_1 zc_cinv_2 zc_fa20c_1 --workers 7``, on a machine of 8 cores
that ran one other job of 2 ngspice workers at the same time. The corners of a cell run side by
side on the same pool, so the wall time is given per cell and the ngspice time per corner. The
time on 2 workers is taken as half the ngspice time, which came within 2% of the wall time of
earlier runs on 2 workers.

.. list-table::
   :header-rows: 1
   :widths: 14 18 8 14 14

   * - Cell
     - Corner
     - Runs
     - ngspice (s)
     - Wall (s)
   * - zc_xnxo2_1
     - typ_1p20V_25C
     - 321
     - 571
     - 293.7
   * - zc_xnxo2_1
     - slow_1p08V_125C
     - 405
     - 751
     -
   * - zc_xnxo2_1
     - fast_1p32V_m40C
     - 325
     - 545
     -
   * - zc_cinv_2
     - typ_1p20V_25C
     - 95
     - 135
     - 55.0
   * - zc_cinv_2
     - slow_1p08V_125C
     - 91
     - 105
     -
   * - zc_cinv_2
     - fast_1p32V_m40C
     - 91
     - 106
     -
   * - zc_fa20c_1
     - typ_1p20V_25C
     - 605
     - 2061
     - 948.8
   * - zc_fa20c_1
     - slow_1p08V_125C
     - 613
     - 2212
     -
   * - zc_fa20c_1
     - fast_1p32V_m40C
     - 623
     - 2036
     -

The command took 1299.5 s on 7 workers. Its 8522 ngspice seconds come to about 71 minutes on
2 workers, where the same cells as walks with one load on both outputs took 14.5 minutes
(zc_xnxo2_1 152.3 s, zc_cinv_2 21.6 s and zc_fa20c_1 694.8 s). The rest of this section and
sections 3 and 4 give the figures of those earlier runs.

The command took 869.2 s (14.5 minutes) in all. The slow corner of zc_xnxo2_1 holds 20 more runs
for the max_capacitance search. The table below sets the wall time beside two earlier runs of
the same kind on 2 workers. The first method is the one before the repair of the first cell's
review. The run before the breakpoints were thinned used the same decks as now, except that every
geometric breakpoint was kept early in a slow ramp (QUIET_SHARE in zc/char/decks.py), and made
the same runs and table points.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14

   * - Run
     - zc_xnxo2_1 (s)
     - zc_cinv_2 (s)
     - zc_fa20c_1 (s)
   * - first method, characterisation stage of ``make test``
     - 245
     -
     -
   * - walks, before the breakpoints were thinned
     - 226.5
     - 38.1
     - 960.8
   * - walks with one load, after the thinning
     - 152.3
     - 21.6
     - 694.8

Against the Liberty files of the previous commit, the thinning, together with edge times now
written to the femtosecond, moved no delay entry of the three cells by more than 1.5 ps and no
transition entry by more than 5.3 ps. The largest relative change is 3.0%, on the falling COUT_N
transition of zc_cinv_2 at typ with 1 fF (0.34 ps of about 11.5 ps).

3 Cost of a point
-----------------

A point is one input edge of one table row. The cost of a point is the ngspice time of the table
runs divided by their points, as the same run recorded it in build/char/CELL.CORNER.json
(seconds_per_point).

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 14 14 14

   * - Cell
     - Devices
     - Corner
     - Points
     - Table runs (s)
     - Per point (s)
   * - zc_cinv_2
     - 8
     - typ_1p20V_25C
     - 156
     - 12.0
     - 0.077
   * - zc_xnxo2_1
     - 10
     - typ_1p20V_25C
     - 650
     - 80.0
     - 0.123
   * - zc_xnxo2_1
     - 10
     - slow_1p08V_125C
     - 928
     - 117.4
     - 0.127
   * - zc_fa20c_1
     - 24
     - typ_1p20V_25C
     - 1638
     - 408.1
     - 0.249
   * - zc_fa20c_1
     - 24
     - slow_1p08V_125C
     - 1691
     - 414.5
     - 0.245

A point of zc_xnxo2_1 at typ costs 0.123 s, within the target of 0.15 s. Before the thinning the
same point cost 0.180 s. The cost follows the device count of the extracted netlist as about
0.010 s a device, close to the 0.012 s a transistor of the zonal-carry architecture, section 7.

4 Projection for nine cells
---------------------------

The projection scales the measured ngspice time of zc_fa20c_1 at three corners (1366.7 s) by two
ratios: the number of (input, side-state group) pairs against the full adder's 12, and the device
count against the full adder's 24, as section 3 gives. It assumes that each input of a cell not
yet drawn is screened in four side-state groups, as in the full adder, because the groups of the
two-bit slice depend on its netlist. The device counts of those cells are estimates from their
circuits, and the time on 2 workers is half the ngspice time.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 12 14 14

   * - Cell
     - Devices
     - Groups
     - Ratio
     - ngspice (s)
     - 2 workers (min)
   * - zc_xnxo2_1
     - 10
     - 4
     - measured
     - 298.5
     - 2.5
   * - zc_cinv_2
     - 8
     - 1
     - measured
     - 42.3
     - 0.4
   * - zc_fa20c_1
     - 24
     - 12
     - measured
     - 1366.7
     - 11.6
   * - zc_fa2c_1
     - 56
     - 20
     - 3.89
     - 5320
     - 44
   * - first four cells
     -
     -
     -
     -
     - 59
   * - zc_fa20c_2
     - 32
     - 12
     - 1.33
     - 1820
     - 15
   * - zc_fa2c_2
     - 64
     - 20
     - 4.44
     - 6070
     - 51
   * - zc_ha_1
     - 14
     - 4
     - 0.19
     - 270
     - 2
   * - zc_xor3_1
     - 16
     - 12
     - 0.67
     - 910
     - 8
   * - zc_mfa_1
     - 28
     - 12
     - 1.17
     - 1590
     - 13
   * - nine cells
     -
     -
     -
     -
     - 148

Section 10 of the zonal-carry architecture budgets 10 minutes for the first four cells and 15
minutes for the release, on 2 workers. The three drawn cells alone take 14.5 minutes, and the
projection misses the budget of four cells by about six times and the release budget by about ten.
zc_fa20c_1 takes 80% of the measured time, and the two-bit slices would take most of the rest.
The bit with S isolated and the group gate that the whole-path study weighed would add to it
(design review, row E7).

5 Open items
------------

The budget is not met, and it stands in the pending list as the miss characterisation_budget,
with the figures above (design review S3, F5, D5). The levers that ease no limit are fewer
refinement loads where a table is already smooth, and sharing the screening runs of the full
adder with the slice where its netlist repeats them, each checked against the reference of
benches/walk_accuracy.py, which holds every step to 0.5 ps. Thinning the breakpoints further broke
the 1% limit of that bench (MARKS_PER_RAMP of 20 gave 2.99%, MARK_RATIO of 1.3 gave 3.07%).

The same bench (``python3 benches/walk_accuracy.py CELL --corner CORNER --loads 0.001 0.0234
--workers 2``, for both cells at typ and fast) shows that the decks put too few time points on a
sharp output edge in the middle of a slow input ramp, where only the even marks of the ramp fall. The COUT_N transitions of
zc_cinv_2 are off by up to 3.9% at typ (4.2 ps on the falling edge at 23.4 fF) and 12.9% at fast
(8.1 ps on the rising edge at 1 fF), and the B arcs of zc_xnxo2_1 at fast by up to 14.5% (0.17 ps
on a delay of about 1.2 ps) and by up to 4.8 ps, all at 1 fF and the two slowest input
transitions. On the former zc_cinv_2, which drove COUT_N from COUT, a largest step of 5 ps at
every load brought the cell to 3.15% and zc_xnxo2_1 to 6.7% at fast, for 1.3 to 1.9 times the
ngspice time, so no setting was taken. The cases stand in
the pending list as the misses walk_accuracy_cinv and walk_accuracy_fast.
