..  ===========================================================================
..  doc/delay_matrices.rst  vector-pair delay matrices of zc_fa20c_1
..  ===========================================================================

zc_fa20c_1 delay matrices
=========================

1 Method
--------

zc_fa20c_1 drives S and COUT_N through pass devices with no restoring stage, so the delay of an
output depends on the vector that the inputs leave as well as on the vector they enter. Section
4.1 of "Design of Low Power and Process Control Hybrid Adder with Complemented Carry Structure"
therefore measures each output for every ordered pair of the eight input vectors (A B CIN_N) that
changes it, and prints the results as its Tables 9 (sum) and 10 (carry). The same method is
applied here to the cell's layout. A vector is numbered 4A + 2B + CIN_N, as in the paper.

Which pairs change an output is taken from the paper's Tables 7 (S) and 8 (COUT_N), read from the
project's copies in tests/fixtures. Each output changes on 32 of the 56 ordered pairs. A pair that
should change S or COUT_N and shows no crossing fails the run, and a pair that should not change
it is entered as N. The run also fails unless both outputs are within 2% of the supply of the
level given by the tables at the start and at the end of every pair.

The worst entry among the pairs where exactly one input switches names the arc and the side state
whose table feeds Liberty. The characteriser must have kept that side state, and a pair of several
switching inputs that is slower than every single-input pair is listed as a miss, because STA
cannot see it.

2 Netlist
---------

The netlist is written by klayout-pex 0.6.12 with its 2.5D engine in capacitance mode. It runs in
its own Python 3.12 venv (build/kpex-venv, made by ``make setup`` from kpex-requirements.txt).
``make kpex`` runs ``python3 -m zc.kpex CELL`` for every cell. For zc_fa20c_1 it calls the
following command and writes build/kpex/zc_fa20c_1.spice.

::

    kpex extract --pdk ihp-sg13g2 --2.5D --threads 1 --gds build/gds/zc_fa20c_1.gds
        --schematic build/kpex/zc_fa20c_1.run/zc_fa20c_1.fingers.cdl --cell zc_fa20c_1
        --out-dir build/kpex/zc_fa20c_1.run

The schematic it reads is cells/zc_fa20c_1/zc_fa20c_1.cdl with every device of several fingers
written as one device a finger, because klayout-pex runs the kit's LVS with device combining off.
zc_fa20c_1 has no such device, so its copy holds the same devices.

zc/kpex.py removes the old netlist before the run and writes a new one only when every check below
passes. The subcircuit keeps the schematic's port order (A B CIN_N S COUT_N VDD VSS), and
ngspice reads it with the kit's models (``.lib cornerMOSlv.lib mos_tt`` or ``mos_ss``).

.. list-table::
   :header-rows: 1
   :widths: 40 45

   * - Check
     - Result for zc_fa20c_1
   * - LVS of klayout-pex against the schematic
     - netlists match
   * - Devices, extracted and in the schematic
     - 24 and 24 (each carry series pair is drawn as two parallel stacks)
   * - Model, width and length of every device
     - agree with the schematic
   * - Parasitic capacitors
     - 63, every one positive
   * - Capacitance on S and COUT_N
     - 0.30 fF and 0.61 fF

3 Testbench
-----------

``python3 -m zc.char.matrices zc_fa20c_1 --corners typ_1p20V_25C slow_1p08V_125C`` writes one
deck for each corner and runs both through the characteriser's ngspice pool. The stimulus is given
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 55

   * - Item
     - Value
   * - Corners
     - typ_1p20V_25C (tt, 1.20 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C)
   * - Input transition
     - 0.0966 ns from 20 to 80%, the second value of the kit's index, as an ideal ramp
   * - Load
     - 4.35 fF on S and on COUT_N
   * - Window of each pair
     - 2 ns after the ramp starts
   * - Delay
     - from the 50% point of the switching inputs to the 50% point of the output

The load is the S load of the whole carry path study (section 2.1 of "Whole carry path"), which is
3 fF of net and the D pin of sg13g2_dfrbpq_1 (1.35 fF in the kit's slow Liberty). When several
inputs switch, they ramp together, so they share one 50% point.

Each of the 56 ordered pairs is a transient analysis of its own, which starts from the DC operating
point of the earlier vector, so no entry depends on the vectors before it. One ngspice run holds
the pairs of a corner and runs them from a control block, in the order of an Eulerian circuit of
the complete directed graph on the eight vectors (0 1 0 2 0 3 ... 6 7 0). Breakpoints are placed
every ramp/40 across each ramp and then at intervals growing by 1.15, with a 20 ps maximum step.

4 Matrices
----------

In each table below, a row is the previous vector and a column the next vector. Delays are in ps,
and N marks a pair that does not change the output.

The S matrix at typ_1p20V_25C was made by ``python3 -m zc.char.matrices zc_fa20c_1 --corners
typ_1p20V_25C slow_1p08V_125C``.

========  =====  =====  =====  =====  =====  =====  =====  =====
Previous  0      1      2      3      4      5      6      7
========  =====  =====  =====  =====  =====  =====  =====  =====
0         N      100    113    N      98     N      N      178
1         129    N      N      106    N      103    116    N
2         213    N      N      45     N      89     157    N
3         N      162    48     N      81     N      N      161
4         203    N      N      73     N      45     173    N
5         N      152    77     N      48     N      N      177
6         N      110    101    N      108    N      N      110
7         215    N      N      95     N      113    113    N
========  =====  =====  =====  =====  =====  =====  =====  =====

The S matrix at slow_1p08V_125C was made by the same command.

========  =====  =====  =====  =====  =====  =====  =====  =====
Previous  0      1      2      3      4      5      6      7
========  =====  =====  =====  =====  =====  =====  =====  =====
0         N      144    158    N      138    N      N      272
1         190    N      N      149    N      151    161    N
2         323    N      N      64     N      109    227    N
3         N      251    66     N      96     N      N      248
4         305    N      N      84     N      64     260    N
5         N      230    88     N      66     N      N      278
6         N      156    144    N      152    N      N      163
7         319    N      N      132    N      161    162    N
========  =====  =====  =====  =====  =====  =====  =====  =====

The COUT_N matrix at typ_1p20V_25C was made by the same command.

========  =====  =====  =====  =====  =====  =====  =====  =====
Previous  0      1      2      3      4      5      6      7
========  =====  =====  =====  =====  =====  =====  =====  =====
0         N      N      122    N      110    N      76     79
1         N      N      115    N      111    N      78     79
2         77     49     N      47     N      87     N      N
3         N      N      45     N      80     N      48     64
4         74     51     N      71     N      43     N      N
5         N      N      77     N      52     N      44     69
6         88     88     N      111    N      118    N      N
7         89     86     N      109    N      126    N      N
========  =====  =====  =====  =====  =====  =====  =====  =====

The COUT_N matrix at slow_1p08V_125C was made by the same command.

========  =====  =====  =====  =====  =====  =====  =====  =====
Previous  0      1      2      3      4      5      6      7
========  =====  =====  =====  =====  =====  =====  =====  =====
0         N      N      171    N      155    N      100    103
1         N      N      160    N      153    N      101    102
2         100    68     N      66     N      104    N      N
3         N      N      61     N      94     N      66     87
4         100    69     N      79     N      60     N      N
5         N      N      86     N      70     N      59     90
6         117    116    N      152    N      166    N      N
7         117    114    N      153    N      177    N      N
========  =====  =====  =====  =====  =====  =====  =====  =====

The unrounded values are in build/matrices/zc_fa20c_1.CORNER.json, with a short summary beside
each in a .txt file.

5 Worst entries
---------------

The worst entries are given below. Both worst single-input pairs switch B alone. For S it is
2-0 (B falls with A and CIN_N low, S rises), and for COUT_N it is 7-5 (B falls with A and CIN_N
high, COUT_N rises through the carry transmission gate).

.. list-table::
   :header-rows: 1
   :widths: 16 9 16 14 18 16

   * - Corner
     - Output
     - Worst pair (ps)
     - Inputs
     - Worst single-input pair (ps)
     - Side state of B
   * - typ_1p20V_25C
     - S
     - 7-0 (214.7)
     - A, B, CIN_N
     - 2-0 (213.3)
     - a0cin_n0
   * - typ_1p20V_25C
     - COUT_N
     - 7-5 (125.5)
     - B
     - 7-5 (125.5)
     - a1cin_n1
   * - slow_1p08V_125C
     - S
     - 2-0 (322.6)
     - B
     - 2-0 (322.6)
     - a0cin_n0
   * - slow_1p08V_125C
     - COUT_N
     - 7-5 (177.4)
     - B
     - 7-5 (177.4)
     - a1cin_n1

The side states are checked against the field outputs[].arcs[].kept of
build/char/zc_fa20c_1.CORNER.json, and the command exits with status 1 if either is missing. The
check passes at both corners, because B to S keeps a0cin_n0 and B to COUT_N keeps a1cin_n1.

6 Pairs that STA cannot see
---------------------------

At typ_1p20V_25C, S for 7-0 (A, B and CIN_N all fall) takes 214.7 ps, which is 1.4 ps (0.7%)
more than the worst single-input pair. STA builds paths from single-input arcs, so it cannot see
this delay, and the pair is listed as a miss. At slow_1p08V_125C the same pair takes 319.2 ps,
below the 322.6 ps of 2-0, and COUT_N has no miss at either corner.

7 Comparison with the paper
---------------------------

The N entries of all four matrices fall exactly where the paper's Tables 9 and 10 print N. This
is expected, because both follow Tables 7 and 8. Every N of the paper's Table 9 falls on a pair
that leaves the sum unchanged in its Table 7, and every value on a pair that changes it. The same
holds for Table 10 against Table 8, for all 64 entries, so no entry of Table 10 was found to
contradict Table 8. Table 10 heads its vectors "ABCCIN", but its N entries fit only the numbering
by A B CIN' of Table 8. With true CIN in the last place, its row 0 would hold values on 0-3 and
0-5 and N on 0-2 and 0-4.

The worst pairs agree with the paper. The paper's worst sum entry is 2-0 (170 ps) and its worst
carry entry is 7-5 (89 ps), which are the worst single-input pairs here at both corners. The
paper gives 14 ps for the sum's 7-0, while this layout takes 215 ps at typ, its slowest S entry.
The paper's technology, supply and loads differ from the ones used here, so only the positions
of the entries are compared.

8 Second way
------------

tests/test_matrices.py simulates the worst S pair at typ_1p20V_25C again, in a deck of its own.
The deck starts from the operating point of the earlier vector, holds a 1 ps step, and takes the
input's 50% time from the ramp rather than from a measurement. The matrix entry must agree within
3%.

Every pair starts from the operating point of the earlier vector, because a bit's A and B can hold
for many clock periods while its carry moves. The inner node of a carry stack is held only through
its B device while its A device is off, and the B device passes that level with a threshold drop,
so the node reaches its operating point by leakage over hundreds of nanoseconds.
