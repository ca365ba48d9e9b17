..  ===========================================================================
..  doc/pass_node_levels.rst  pass-node levels of zc_xnxo2_1 and zc_fa20c_1
..  ===========================================================================

Pass-node levels of zc_xnxo2_1 and zc_fa20c_1
=============================================

1 Nodes
-------

X and XN of zc_xnxo2_1 are driven only through pass devices, from the inputs A and B and from
the inverter output BN. No restoring stage follows them, so their settled levels depend on which
devices conduct in each vector. The specification's Proof list asks for these levels per corner
beside the outputs of sg13g2_xor2_1 (X) and sg13g2_xnor2_1 (Y), and section 7 (Characterisation)
of the zonal-carry architecture defines them as the lowest high and the highest low that each node
reaches. They are reported here and judged against no limit. In zc_xnxo2_1, X and XN are the only
such nodes.

zc_fa20c_1 holds the same XOR/XNOR module, with its inner nodes X and XN. Its S is driven only
through pass devices, from X, XN and CIN_N. COUT_N is driven by the series stacks on A and B when
A equals B, and otherwise only through the transmission gate from CIN_N, so it is reported as well.

2 Testbench
-----------

The testbench of the 2-input cells is benches/pass_levels.sp, run by signoff as the bench
pass_levels of signoff/zc.levels.toml at every corner of the library. zc_fa20c_1 has a testbench
of its own, benches/adder_levels.sp, run as the bench adder_levels at the same corners, because
its walk takes 171 ns against 26 ns. signoff supplies the kit's models, the corner's supply and
temperature, and every cell as extracted from its layout. zc_xnxo2_1 and zc_fa20c_1 come from
their own GDS, and sg13g2_inv_1, sg13g2_xor2_1 and sg13g2_xnor2_1 come from the kit's layouts.
The kit cells are therefore extracted by the same signoff step as the cells under test, with wire
capacitance and no wire resistance. Before the layout of zc_fa20c_1 exists, ``--schematic`` runs
either bench on the schematics of every cell.

Each of the three 2-input cells has its own pair of sg13g2_inv_1 drivers on A and B, fed by the
same two 100 ps ramps. Every output carries the input of one sg13g2_inv_1 and 2 fF to ground. One
transient walks AB through 00, 01, 00, 10, 00, 11, 01, 10, 11, 10, 01, 11 and 00, with 2 ns for
each vector. Every vector is thus entered from every other vector, and the four double-input
edges are included.

In benches/adder_levels.sp, zc_fa20c_1 has three sg13g2_inv_1 drivers on A, B and CIN_N, fed by
100 ps ramps. S and COUT_N each carry the input of one sg13g2_inv_1 and 3 fF to ground. The walk
takes the eight vectors of A, B and CIN_N through 57 windows, so that each of the 56 ordered pairs
of distinct vectors is taken exactly once, in the order listed in the deck. The windows are 3 ns
long (the deck's hold), because S of the extracted cell still moved by 11 mV over the second half
of a 2 ns window at slow_1p08V_125C, and by 1.2 mV over that of a 2.5 ns window. X and XN are read
inside the cell as v(xfa20c.x) and v(xfa20c.xn), by the schematic's net names, which the extracted
netlist keeps.

Both decks use a 10 ps time step. The adder's lows are a few microvolts, and a longer step moves
them by more than 1%. With 12.5 ps, XN at fast_1p32V_m40C read 3.6% higher, and with 20 ps the
lows at that corner moved by up to 104%.

The level of each output is read 10 ps before the end of every window, and again halfway through
it. benches/pass_levels.py then reads the ngspice output of either bench (``--bench adder_levels``
for the adder) and does the following:

- It takes each window's vector from the measured levels of the cell's own input pins, and
  fails if an input is not within 10% of a rail or if the walk misses an ordered pair of vectors.
- It fails if any output moved by more than 1 mV over the last half of a window. The largest
  change is reported as settle_max for the 2-input cells and as fa20c_settle_max for zc_fa20c_1.
- For each output it reports the lowest level in the windows where its function is 1 and the
  highest level in the windows where it is 0.

The script also fails on an empty or unreadable output, on any line holding "error", "failed",
"timestep too small", "singular matrix", "could not find" or "abort", and on a measure that is
missing, printed twice, unknown or not a finite number. signoff then records no figure for the
corner, and the goal of every row fails the run.

3 Levels
--------

The levels at each corner are given below. Every high is within 0.23 mV of its supply and every
low is within 0.18 mV of ground, so every node reaches full swing at every corner. X and XN of
zc_xnxo2_1 lie within 4 uV of their rails, closer than the outputs of either kit cell.

.. list-table::
   :header-rows: 1
   :widths: 18 16 6 14 14

   * - Corner
     - Cell
     - Pin
     - Lowest high (V)
     - Highest low (uV)
   * - typ_1p20V_25C
     - zc_xnxo2_1
     - X
     - 1.200000
     - 0.33
   * - typ_1p20V_25C
     - zc_xnxo2_1
     - XN
     - 1.200000
     - 0.34
   * - typ_1p20V_25C
     - sg13g2_xor2_1
     - X
     - 1.199946
     - 84.91
   * - typ_1p20V_25C
     - sg13g2_xnor2_1
     - Y
     - 1.199875
     - 35.98
   * - slow_1p08V_125C
     - zc_xnxo2_1
     - X
     - 1.079998
     - 3.38
   * - slow_1p08V_125C
     - zc_xnxo2_1
     - XN
     - 1.079998
     - 3.38
   * - slow_1p08V_125C
     - sg13g2_xor2_1
     - X
     - 1.079900
     - 171.89
   * - slow_1p08V_125C
     - sg13g2_xnor2_1
     - Y
     - 1.079771
     - 73.70
   * - fast_1p32V_m40C
     - zc_xnxo2_1
     - X
     - 1.319999
     - 0.31
   * - fast_1p32V_m40C
     - zc_xnxo2_1
     - XN
     - 1.320000
     - 0.35
   * - fast_1p32V_m40C
     - sg13g2_xor2_1
     - X
     - 1.319970
     - 55.20
   * - fast_1p32V_m40C
     - sg13g2_xnor2_1
     - Y
     - 1.319931
     - 23.76

ngspice prints seven significant digits, so a high is resolved to 1 uV. The largest change of any
output over the last half of a window is given below. It comes from Y of sg13g2_xnor2_1 in the
00 windows at every corner. X and XN of zc_xnxo2_1 moved by 1 uV at most, so the kit outputs are
still approaching their rails when they are read, and zc_xnxo2_1 is not.

.. list-table::
   :header-rows: 1
   :widths: 18 16

   * - Corner
     - Largest change (uV)
   * - typ_1p20V_25C
     - 177
   * - slow_1p08V_125C
     - 356
   * - fast_1p32V_m40C
     - 93

The levels of zc_fa20c_1 at each corner are given below, as printed by
``signoff sim signoff/zc.toml adder_levels --samples 0`` on the netlists that signoff extracted
from build/gds/zc_fa20c_1.gds and from the kit's layouts. The kit cells to compare with are those
of the first table. Every high of the adder is within 0.13 mV of its supply and every low is
within 0.1 mV of ground. COUT_N lies furthest from its rails, and X and XN lie nearest.

.. list-table::
   :header-rows: 1
   :widths: 18 8 14 14

   * - Corner
     - Pin
     - Lowest high (V)
     - Highest low (uV)
   * - typ_1p20V_25C
     - S
     - 1.199966
     - 22.57
   * - typ_1p20V_25C
     - COUT_N
     - 1.199933
     - 44.59
   * - typ_1p20V_25C
     - X
     - 1.199985
     - 8.28
   * - typ_1p20V_25C
     - XN
     - 1.199983
     - 7.61
   * - slow_1p08V_125C
     - S
     - 1.079936
     - 47.91
   * - slow_1p08V_125C
     - COUT_N
     - 1.079876
     - 92.43
   * - slow_1p08V_125C
     - X
     - 1.079971
     - 18.50
   * - slow_1p08V_125C
     - XN
     - 1.079968
     - 16.99
   * - fast_1p32V_m40C
     - S
     - 1.319981
     - 14.96
   * - fast_1p32V_m40C
     - COUT_N
     - 1.319963
     - 29.41
   * - fast_1p32V_m40C
     - X
     - 1.319991
     - 5.86
   * - fast_1p32V_m40C
     - XN
     - 1.319989
     - 5.16

The largest change of any node of zc_fa20c_1 over the last half of a window was 92 uV at
typ_1p20V_25C, 198 uV at slow_1p08V_125C and 47 uV at fast_1p32V_m40C. The DC operating points of
section 5 put every node of the adder within 1 uV of its rail at typ_1p20V_25C, so the levels above
are set by the 3 ns window, in which the adder's nodes are still approaching their rails.

4 Mismatch
----------

The bench pass_levels was run for 30 mismatch samples at typ_1p20V_25C, with the kit's mismatch
model sections and signoff's fixed seeds 1 to 30. The mean and the worst sample of each figure are
given below, beside the nominal value. The rows that record them are stretch rows and gate
nothing. Each carries the 10%-of-a-rail rule of signoff's logic check at 1.2 V (a high of at
least 1.08 V and a low of at most 0.12 V) as its bound, because signoff records the worst sample
of a row only when the row has a bound. This bound is not a limit of the specification, and every
sample meets it by a wide margin. zc_fa20c_1 has no mismatch rows, because the specification
asks for its levels per corner only.

.. list-table::
   :header-rows: 1
   :widths: 16 6 12 14 14 14 10 9

   * - Cell
     - Pin
     - Level
     - Nominal
     - Mean
     - Worst
     - Worst in
     - Samples
   * - zc_xnxo2_1
     - X
     - high (V)
     - 1.200000
     - 1.200000
     - 1.199999
     - sample 10
     - 30
   * - zc_xnxo2_1
     - X
     - low (uV)
     - 0.33
     - 0.34
     - 0.40
     - sample 19
     - 30
   * - zc_xnxo2_1
     - XN
     - high (V)
     - 1.200000
     - 1.200000
     - 1.199999
     - sample 12
     - 30
   * - zc_xnxo2_1
     - XN
     - low (uV)
     - 0.34
     - 0.35
     - 0.41
     - sample 17
     - 30
   * - sg13g2_xor2_1
     - X
     - high (V)
     - 1.199946
     - 1.199946
     - 1.199944
     - sample 12
     - 30
   * - sg13g2_xor2_1
     - X
     - low (uV)
     - 84.91
     - 84.66
     - 87.54
     - sample 12
     - 30
   * - sg13g2_xnor2_1
     - Y
     - high (V)
     - 1.199875
     - 1.199875
     - 1.199872
     - sample 15
     - 30
   * - sg13g2_xnor2_1
     - Y
     - low (uV)
     - 35.98
     - 36.08
     - 38.12
     - sample 14
     - 30

5 Second simulation
-------------------

The levels of X and XN at typ_1p20V_25C are taken a second way in tests/test_levels.py. A plain
ngspice deck there holds one copy of zc_xnxo2_1 for each of the four vectors, from the netlist
that ``signoff extract`` writes, with the kit's own sg13g2_inv_1 netlist as driver and load. Each
level is the DC operating point of its copy. The test compares these with the figures that
benches/pass_levels.py gives from a stored output of pass_levels at typ_1p20V_25C, and fails if any
differs by more than 0.5 mV. A second test swaps the high and low of X in the script and checks
that the comparison then fails. The figures found are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18

   * - Figure
     - Bench
     - Operating point
   * - X lowest high
     - 1.200000 V
     - 1.200000 V
   * - X highest low
     - 0.328 uV
     - 0.336 uV
   * - XN lowest high
     - 1.200000 V
     - 1.200000 V
   * - XN highest low
     - 0.343 uV
     - 0.351 uV

S, COUT_N, X and XN of zc_fa20c_1 are taken the same way from eight copies of the adder, one for
each vector of A, B and CIN_N, with 3 fF and one sg13g2_inv_1 on S and on COUT_N, and compared with
a stored output of adder_levels at typ_1p20V_25C. A second test
inverts the carry function in the script and checks that the comparison then fails. The figures
found at typ_1p20V_25C are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18

   * - Figure
     - Bench
     - Operating point
   * - S lowest high
     - 1.199966 V
     - 1.199999 V
   * - S highest low
     - 22.57 uV
     - 0.70 uV
   * - COUT_N lowest high
     - 1.199933 V
     - 1.200000 V
   * - COUT_N highest low
     - 44.59 uV
     - 0.40 uV
   * - X lowest high
     - 1.199985 V
     - 1.199999 V
   * - X highest low
     - 8.28 uV
     - 0.54 uV
   * - XN lowest high
     - 1.199983 V
     - 1.199999 V
   * - XN highest low
     - 7.61 uV
     - 0.47 uV

The kit cells' levels and the slow and fast corners were not simulated a second way.

6 Limits of this report
-----------------------

The netlists carry wire capacitance only, as signoff's default extraction gives. One load and one
input ramp were simulated, and mismatch was run at typ_1p20V_25C only.

Each level is read after 2 ns in its vector. The kit cells' levels depend on that hold, and those
of zc_xnxo2_1 do not. The bench was run once more at slow_1p08V_125C with a 6 ns hold, and the
levels that changed are given below. The bench keeps the 2 ns hold, and its kit figures are
therefore up to 0.16 mV further from the rails at this corner than with a 6 ns hold.

.. list-table::
   :header-rows: 1
   :widths: 16 6 12 14 14

   * - Cell
     - Pin
     - Level
     - 2 ns hold
     - 6 ns hold
   * - sg13g2_xor2_1
     - X
     - high (V)
     - 1.079900
     - 1.079971
   * - sg13g2_xor2_1
     - X
     - low (uV)
     - 171.89
     - 50.62
   * - sg13g2_xnor2_1
     - Y
     - high (V)
     - 1.079771
     - 1.079935
   * - sg13g2_xnor2_1
     - Y
     - low (uV)
     - 73.70
     - 22.86

X and XN of zc_xnxo2_1 read the same to 1 uV with either hold, and the largest change over the
last half of a window fell from 356 uV to 76 uV.

zc_fa20c_1 is read after 3 ns in each vector, and its levels depend on that hold in the same way
as the kit cells' levels do (section 3).

7 Reproduction
--------------

Every figure in sections 3 and 4 was printed by the following command, with signoff/zc.levels.toml
in the include list of the library's configuration. The command writes every corner's and every
sample's value to build/signoff/zc/spec/values.csv, the table of rows to
build/signoff/zc/spec/table.md, and every row's figure to build/signoff/zc/report.json.

::

    signoff run signoff/zc.toml --only spec,goals -v

For both benches at the three corners and the 30 samples of pass_levels, the command took 38 s on
8 cores and 61 s with ``-j 2``, on a machine shared with other jobs. One run of pass_levels takes
between 1.9 s and 2.3 s of ngspice time at each corner, and between 5 s and 7 s with signoff's
extraction. One run of adder_levels takes between 9.1 s and 10.6 s of ngspice time, and between
12 s and 14 s with extraction, because its 171 ns walk at a 10 ps step costs about 17 400 time
points.

One run of either bench at one corner is timed with the following command. The 6 ns figures of
section 6 come from it for pass_levels at slow_1p08V_125C with ``--at hold=6e-9`` added, which
overrides the deck's hold.

::

    signoff sim signoff/zc.toml BENCH --corner CORNER --samples 0

The benches need no make step of their own, because signoff extracts every cell that a deck names
from its layout. ``make build/levels/values.csv`` runs both at every corner and joins their two
values files under one header for the datasheets. The join fails if either file is missing or
garbled. The second simulation of section 5 needs build/extracted/zc_xnxo2_1.spice and
build/extracted/zc_fa20c_1.spice from ``make extract``, and runs with
``python3 -m pytest tests/test_levels.py``.
