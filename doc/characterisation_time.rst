..  ===========================================================================
..  doc/characterisation_time.rst  cost of characterisation against the CI budget
..  ===========================================================================

Characterisation time
=====================

1 Measured cost
---------------

zc_xnxo2_1 was characterised at its three corners by ``python3 -m zc.char zc_xnxo2_1 --workers 2``
on build/extracted/zc_xnxo2_1.spice. Each transient holds one stimulus and one load and walks
every input transition, rising and falling, so one run fills a row of a table for both edges. Side
states are kept on delay and on transition apart (design review H1), and every input's charge is
taken at 1 fF and again at 23.4 fF (H4). The runs of one corner divide as follows.

.. list-table::
   :header-rows: 1
   :widths: 40 12

   * - Runs of one corner
     - Count
   * - side-state screening at five grid points
     - 12
   * - leakage
     - 1
   * - pin charge at 1 fF and at 23.4 fF
     - 8
   * - full tables and loads added where a table bends
     - 80
   * - max_capacitance search (slow corner only)
     - 20

The typ and fast corners take 101 runs each and the slow corner 121, 323 in all. The table below
gives the wall time of the whole command on 2 workers, before and after the repair of the first
cell's review.

.. list-table::
   :header-rows: 1
   :widths: 50 14 14

   * - Run
     - Runs
     - Wall time (s)
   * - characterisation stage of ``make test`` before the repair
     - 289
     - 245
   * - ``make all`` before the repair, on the machine of the repair
     - 289
     - 314
   * - the command above after the repair, on the same machine
     - 323
     - 319

The machine was shared with other runs during all of them, so these are upper figures.

2 Projection for the first four cells
-------------------------------------

Section 10 of the architecture budgets 12 minutes for characterising the first four cells at three
corners on 2 cores. The projection scales zc_xnxo2_1's run time by the number of side states, as
the screening and the full tables both follow them, and by the transistor count, as one transient
of a larger cell takes longer. The side states of the two-bit slice are the 132 over 13 arcs named
in the second review of the plan. The other counts follow from the cells' functions.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 14 16

   * - Cell
     - Transistors
     - Arcs
     - Side states
     - Projected (min)
   * - zc_xnxo2_1
     - 10
     - 4
     - 8
     - 4.1 (measured)
   * - zc_fa20c_1
     - 20
     - 6
     - 18
     - 18
   * - zc_cinv_2
     - 6
     - 2
     - 2
     - 1
   * - zc_fa2c_1
     - 40
     - 13
     - 132
     - 270
   * - four cells
     -
     -
     -
     - about 290

The projection breaks the 12-minute budget by more than twenty times, and the two-bit slice alone
accounts for most of it. The runs of one cell are cheap to count but each transient is long,
because every edge of the walk must settle to 1% at the largest load before the next one starts.

3 Open item
-----------

The budget is not met, and the case is listed in signoff/pending under the rows of zc_fa20c_1 and
zc_fa2c_1 (design review S3). The levers that ease no limit are a shorter settling window at light
loads, screening that shares one transient between side states, fewer added bend loads where the
arcs check does not need them, and the full adder's tables reused by the slice where its netlist
repeats them. None of them is built yet.
