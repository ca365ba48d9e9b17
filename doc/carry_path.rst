..  ===========================================================================
..  doc/carry_path.rst  whole-path study of the accumulator's carry
..  ===========================================================================

Whole carry path
================

1 Path
------

The accumulator adds din to acc on every clock edge. Its longest path starts at the clock pin of
one acc flip-flop (sg13g2_dfrbpq_1), runs through the carry chain and ends at the D pin of a higher
acc flip-flop or of the cout flip-flop. This study times that path in ngspice for the candidate
adders of the library and for the same accumulator mapped onto kit cells only. It fixes the bit,
the slice and the repeater spacing before the layout of zc_fa20c_1 is drawn, as section 8 of the
zonal-carry architecture requires. The figure of a candidate is the shortest clock period at
which every capturing flip-flop stores the right sum (design review, row F3).

Every zc candidate keeps bit 0 of the map: X of zc_xnxo2_1 gives S0, and sg13g2_nand2_2 gives the
first CIN_N. Bits 1 to 15 are full adders in complemented-carry form, alone or in two-bit slices.
A repeater, written zc_cinv in this report, is an inverter pair from CIN_N to COUT and from COUT
to COUT_N, and restores the carry where a candidate places it. A zc_cinv of drive 2 ends every
chain, and its COUT is cout. The drawn zc_cinv_2 is not this pair. Each of its outputs has an
inverter of drive 2 of its own, and COUT_N's inverter is fed from CIN_N through an inner inverter
of drive 1. Where sections 1 to 5 name zc_cinv_2, they mean the pair of drive 2 and 2 that the
study modelled.

The candidates differ in the following parts.

.. list-table::
   :header-rows: 1
   :widths: 18 60

   * - Part
     - Forms studied
   * - Bit
     - The paper's 20-transistor circuit (zc_fa20c_1), or the same bit with S isolated from the
       carry node: S is selected from XN and X by two transmission gates held by CIN_N and by its
       complement, which a local inverter makes, so the carry node drives only gates.
   * - Carry gates
     - The carry transmission gate (MN9, MP9) and the series pairs (MN7, MN8, MP7, MP8) of the
       schematic, narrower or doubled.
   * - Slice
     - Two bits in one cell (zc_fa2c_1). When both bits propagate, a bypass transmission gate
       passes CIN_N to COUT_N. Its enable is X0 and X1 through a nand2 and an inverter of the
       slice's own, or one gate deep (a nand2 for one side of the gate and a nor2 for the other).
   * - Group of four bits
     - Two slices and one more bypass gate from the group's CIN_N to its COUT_N, held by both
       slices' enables through a nand2 and an inverter, or one gate deep.
   * - Repeater
     - zc_cinv with inverters of drive 2 and 2 (zc_cinv_2), 2 and 8, or 4 and 8, after every 4 or
       8 bits, or after bits 2, 6 and 10 where the chain is made of slices.

2 Testbench
-----------

2.1 Circuit
~~~~~~~~~~~

benches/carry_path/ writes one ngspice deck for each candidate, corner, carry case and period. The
kit's SPICE cells (sg13g2_stdcell.spice) give the flip-flops, sg13g2_nand2_2, sg13g2_buf_1 and
every gate of the kit-only mapping. The zc cells are transistor schematics of sg13_lv_nmos and
sg13_lv_pmos with gates 0.13 um long, loaded with ``.lib cornerMOSlv.lib mos_ss``. The study's bit
is rebuilt device by device from cells/zc_fa20c_1/zc_fa20c_1.cdl at every start, and the study
stops if it differs from the schematic in any terminal or model. The candidates keep the widths
that the schematic held when the study ran (carry gate and pairs 0.74/1.12 um, S devices
0.40/0.62 um, the XOR module of zc_xnxo2_1), so that the record stays reproducible once the cell
is resized. A device wider than 0.74 um (nMOS) or 1.12 um (pMOS) is split into equal fingers.

The parasitics are estimates, stated once in the table below and used for every candidate.

.. list-table::
   :header-rows: 1
   :widths: 40 45

   * - Item
     - Value
   * - Source and drain of every zc device
     - AD = AS = W x 0.34 um and PD = PS = 2 (W + 0.34 um) a finger, the rule of the kit's
       schematic cells, with no sharing
   * - Node inside a zc cell (X, XN, BN, local CIN, a slice's own enable)
     - 0.5 fF (a node between two series devices has its diffusion only)
   * - Carry node between zc cells, and inside a four-bit group the carry between its slices and
       the slice enables that the group gate reads
     - 1 fF
   * - Net inside the kit-only mapping
     - 1 fF
   * - A, B, S and cout nets
     - 3 fF, from 2 fF of routed net with a 50% margin
   * - Load on every S and on cout
     - the D pin of a real sg13g2_dfrbpq_1 (1.35 fF in the kit's slow Liberty) beside the 3 fF

2.2 Stimulus
~~~~~~~~~~~~

The clock is an ideal source with 0.1 ns ramps (60 ps from 20 to 80%). It rises at 0.3 ns to
launch and one period later to capture, and falls halfway between. Both edges reach every
flip-flop at once, as an ideal clock in OpenSTA does.

The launching bit has a real sg13g2_dfrbpq_1 on the same clock. Its D is held at the new value by
an ideal source from time 0, and its old value is set as an initial condition on its slave latch
(nodes net5, net1 and net2 of the kit's cell), with reset held off. Every capturing flip-flop
starts from the old sum in the same way. A reset released during the run is avoided, because it
kicks the high-impedance S nodes through the D pins (40 mV on S15 in a first run). The other acc
bits are ideal sources, since their flip-flops do not switch. din is held by ideal sources, and
the launching bit's din passes through sg13g2_buf_1, because the XOR module draws charge from B
when A switches.

A carry case generates or kills the carry at one launching bit, and every higher bit propagates.
The table gives the two cases at bit 0, the longest ripple of a ripple-carry chain. Section 3.3
moves the launching bit over all 16 bits, and section 3.4 runs the cases with a carry-in of 1.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 22 22

   * - Case
     - acc
     - din
     - Sum before
     - Sum after
   * - generate0
     - 0x0000 to 0x0001
     - 0xFFFF
     - 0x0FFFF
     - 0x10000
   * - kill0
     - 0x0001 to 0x0000
     - 0xFFFF
     - 0x10000
     - 0x0FFFF

A case at bit k uses din = 0xFFFF shifted left by k and toggles acc bit k alone. Every S and cout
changes in every case at bit 0, so a late bit is seen in its flip-flop.

A case with a carry-in of 1 sets acc and din on every bit below the launching bit, so that they
generate the carry into it, and holds din low at the launching bit. Its A then falls (pkill, the
bit turns from propagate to kill) or rises (pprop, from kill to propagate). Bit 0 has no carry-in,
so these cases run at bits 1 to 15. din has every bit set except the launching bit, and S changes
from the launching bit upwards. The table gives the two cases at bit 3.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 22 22

   * - Case
     - acc
     - din
     - Sum before
     - Sum after
   * - pkill3
     - 0x000F to 0x0007
     - 0xFFF7
     - 0x10006
     - 0x0FFFE
   * - pprop3
     - 0x0007 to 0x000F
     - 0xFFF7
     - 0x0FFFE
     - 0x10006

The two corners are ss at 1.08 V, at 125 C (slow_1p08V_125C) and at -40 C (slow_1p08V_m40C).

2.3 Verdict and search
~~~~~~~~~~~~~~~~~~~~~~

A run is read at two times. At the launching edge every S and cout must lie within 10% of its rail
at the old sum, or the run is an error. 0.79 ns after the capturing edge every capturing
flip-flop's Q must lie within 20% of its rail at the new sum, or the period fails.

The search runs on a grid of 5 ps. A first run at 10 ns, which must pass, measures when each D
last crosses half the supply. The bracket from that arrival to 0.6 ns after it is widened until
its lower end fails and its upper end passes, and bisection then closes it to one step. Every
run is kept, and the search fails if any run disagrees with the answer (a longer period that fails
or a shorter one that passes) or if it needs more than 24 runs. The period one step below the
answer has therefore been simulated and failed. The figure of a candidate at a corner is the worse
of its cases, and its figure overall is the worse corner.

2.4 Runs
~~~~~~~~

The decks run on the characteriser's pool (zc/char/runs.py), one ngspice run a thread (``set
num_threads=1``) and one run folder a worker, on 2 workers in build/carry_path/. Each deck fixes
``.option seed=1`` and ``.option noopiter``, and the transient takes a step of 20 ps and at most
50 ps, with breakpoints at the clock's ramps. A labelled measure that is missing, printed twice,
not a number, or beside a line holding "error", "failed" or "timestep too small" fails the run
(zc/char/logs.py). A zc run takes about 12 s and a run of the kit-only mapping 20 to 50 s.

3 Candidates
------------

3.1 Carry launched at bit 0
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives each candidate's period at each corner for the worse carry direction, with the
carry generated or killed at bit 0. The transistor count covers the 16 bits between the flip-flops
(bit 0, the bits, the repeaters and the chain end). Estimated sites take 1.1 sites for each finger
of at most 0.74 um (nMOS) or 1.12 um (pMOS), the ratio of zc_xnxo2_1 (10 fingers in 11 sites), and
the kit's cells count their own width. Every figure was made by ``build/venv/bin/python
benches/carry_path/study.py NAME`` on 2 workers, which writes build/carry_path/results.json.

.. list-table::
   :header-rows: 1
   :widths: 18 34 12 12 10 10

   * - Candidate
     - Chain
     - 125 C (ns)
     - -40 C (ns)
     - Transistors
     - Sites
   * - paper8
     - the paper's bit at the first widths, zc_cinv_2 after bit 7
     - 6.215 (kill)
     - 6.900 (kill)
     - 322
     - 365
   * - paper4
     - the paper's bit, zc_cinv_2 after bits 3, 7 and 11
     - 4.180 (kill)
     - 4.525 (kill)
     - 330
     - 383
   * - isolated4
     - S isolated on every bit, zc_cinv_2 after bits 3, 7 and 11
     - 3.455 (kill)
     - 3.635 (kill)
     - 360
     - 428
   * - wide4
     - carry gate and pairs of 1.48/2.24 um, zc_cinv_2 after bits 3, 7 and 11
     - 3.630 (kill)
     - 3.890 (kill)
     - 330
     - 488
   * - wide_isolated4
     - wide4 with S isolated on every bit
     - 3.245 (kill)
     - 3.395 (kill)
     - 360
     - 518
   * - slice
     - slices over bits 1-2 to 13-14 with bypass (0.74/1.12 um), S isolated on the lower bit,
       drive 2 and 8 after bits 2, 6 and 10, bit 15 alone
     - 2.270 (kill)
     - 2.365 (kill)
     - 402
     - 509
   * - slice_isolated
     - slice with S isolated on both bits
     - 2.135 (kill)
     - 2.220 (kill)
     - 416
     - 523
   * - quad
     - slice over bits 1-2, then groups 3-6, 7-10 and 11-14 with a gate over each group, S isolated
       on the lower bits, drive 2 and 8 before each group
     - 1.785 (both)
     - 1.840 (kill)
     - 426
     - 530
   * - quad_tuned_paper
     - quad with the paper's bit everywhere, pairs 0.42/0.64 um, bypass gates 1.48/2.24 um,
       drive 4 and 8
     - 1.555 (generate)
     - 1.615 (kill)
     - 410
     - 551
   * - quad_strong_pairs
     - quad with the paper's bit everywhere, pairs 1.48/2.24 um, bypass gates 1.48/2.24 um and
       their enable gates 0.74/1.12 um, drive 4 and 8
     - 1.680 (generate)
     - 1.720 (generate)
     - 410
     - 615
   * - kit
     - the kit-only mapping of section 4
     - 2.190 (generate)
     - 2.260 (generate)
     - 850
     - 716

No ripple of the paper's bit comes near the kit, whatever its repeaters, gate widths or S. The
bypass over two bits brings the chain level with the kit, and the gate over four bits brings it
well below it at bit 0. Every chain is slower cold than hot, by 2 to 11%, and the kit-only mapping
by 3%.

The architecture's first screen gave 1.88 and 1.98 ns for slices and 1.75 and 1.79 ns with a gate
over each four bits. quad reproduces the second within 3%. slice and slice_isolated come out 12
to 21% slower than the first, and the screen's loads and sizes beyond the architecture's sentence are
not recorded, so the gap is not explained here.

3.2 Sizes at bit 0
~~~~~~~~~~~~~~~~~~

Single changes to slice_isolated and quad were run at -40 C for the killed carry at bit 0 (``study.py
NAME --corners slow_1p08V_m40C --directions kill``). The table gives the change from each base.

.. list-table::
   :header-rows: 1
   :widths: 50 14 14

   * - Change
     - slice_isolated (ns)
     - quad (ns)
   * - none
     - 2.220
     - 1.840
   * - bypass gates 1.48/2.24 um
     - 2.000
     - 1.715
   * - series pairs 0.42/0.64 um
     - 2.125
     - 1.785
   * - carry gates 1.48/2.24 um
     - 2.245
     - 1.940
   * - repeaters of drive 4 and 8
     - 2.230
     - 1.800
   * - repeaters of drive 2 and 4
     - 2.250
     - 1.855 (both bits isolated)
   * - S isolated on the lower bit only
     - 2.365
     - the base
   * - S isolated on both bits
     - the base
     - 1.805
   * - the paper's bit on both bits
     -
     - 1.875
   * - the paper's bit at bit 15
     - 2.205
     -
   * - S devices 0.74/1.12 um
     - 2.305
     -
   * - repeaters after bits 4, 8 and 12
     - 2.260
     -
   * - bit 1 alone and slices over bits 2-15
     - 2.405
     -

The helpful changes together gave quad_tuned (1.620 ns), and with the paper's bit everywhere
quad_tuned_paper (1.615 ns). Isolating S on both bits (1.610 ns) or bypass gates of 2.22/3.36 um
(1.595 ns) gained one and five steps of the search. Within quad_tuned_paper, the paper's bit with a
carry gate of 0.50/0.76 um gave 1.600 ns, S devices of 0.30/0.42 um 1.605 ns, S devices of
0.55/0.84 um 1.640 ns, and pairs of 0.30/0.42 um 1.595 ns.

3.3 Carry launched inside the chain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Bit 0 is not the worst launching bit of a chain with bypass gates. When the carry is generated or
killed at the first bits of a group, every bypass gate of that group turns off, and the new carry
must leave through the launching bit's series pair and ripple through the rest of the group before
it reaches the next repeater. A screen therefore ran the arrival deck at 10 ns for both directions
at every launching bit, at -40 C (``study.py NAME --screen --corners slow_1p08V_m40C --launch 0 1
... 15``). The table gives the latest D arrival after the clock, beside the arrival at bit 0.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14

   * - Candidate
     - Bit 0 (ns)
     - Latest (ns)
     - Case
     - Next case
   * - quad_tuned_paper
     - 1.425
     - 2.645
     - kill4
     - generate3 (2.616)
   * - the same with pairs 0.30/0.42 um
     - 1.408
     - 3.188
     - kill4
     - generate3 (3.012)
   * - quad
     - 1.620
     - 2.156
     - kill4
     - generate3 (2.094)
   * - slice_isolated
     - 1.992
     - 2.261
     - kill4
     - kill1 (2.125)
   * - quad with the paper's bit, bypass gates 1.48/2.24 um, drive 4 and 8
     - 1.473
     - 2.245
     - kill4
     - generate3 (2.151)
   * - the same with enable gates of 0.74/1.12 um
     - 1.450
     - 2.242
     - kill4
     - generate3 (2.078)
   * - quad_strong_pairs
     - 1.538
     - 2.030
     - kill4
     - generate3 (1.889)

The latest case is always kill4: bit 3 kills, bit 4 turns from generate to propagate, and bit 3's
series pMOS pair alone drives the carry through bit 4 and the bypass of bits 5-6 into the next
repeater. Narrow pairs, which helped at bit 0, cost most here. Four more changes to
quad_strong_pairs and its neighbours were screened at bits 0, 3 and 4 only (``--launch 0 3 4``):
pairs of 2.22/3.36 um (kill4 at 2.036 ns), repeaters of drive 2 and 8 (2.063 ns), the wide-bypass
quad with repeaters of drive 2 and 8 or 1 and 8 (2.262 and 2.425 ns), and slices with a repeater
of drive 2 and 4 after every slice (kill0 at 2.060 ns).

The two latest cases of each full screen were then searched at both corners (``study.py NAME
--from-screen build/carry_path/screen_NAME.json --top N``, N = 2 for quad_strong_pairs and 1 for
the others). The table gives the worst period over every launching bit searched, which is the
figure of the candidate.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 12 10 10

   * - Candidate
     - 125 C (ns)
     - -40 C (ns)
     - To kit
     - Transistors
     - Sites
   * - quad_tuned_paper
     - 2.600 (kill4)
     - 2.825 (kill4)
     - 1.21
     - 410
     - 551
   * - slice_isolated
     - 2.360 (kill4)
     - 2.490 (kill4)
     - 1.06
     - 416
     - 523
   * - quad
     - 2.250 (kill4)
     - 2.385 (kill4)
     - 1.02
     - 426
     - 530
   * - quad_strong_pairs
     - 2.090 (kill4)
     - 2.210 (kill4)
     - 0.94
     - 410
     - 615
   * - kit
     - 2.280 (kill4)
     - 2.340 (kill4)
     - 1.00
     - 850
     - 716

quad_strong_pairs also gave 2.000 and 2.075 ns for generate3 at 125 C and -40 C. Its worst
period splits into 0.30 ns of clock to Q, 1.73 ns from Q to the last D (cout) and 0.18 ns of
setup at -40 C. The candidates of section 3.1 that were not screened keep their bit-0 figures,
which are lower bounds, and every one of them is slower than the kit already.

3.4 Carry-in of 1
~~~~~~~~~~~~~~~~~

Every case of sections 3.1 to 3.3 launches with a carry-in of 0. The carry-in-1 cases of section
2.2 were screened at -40 C for quad_strong_pairs, quad_tuned_paper and the kit-only mapping, in
both directions at every bit from 1 to 15 (30 cases each). The command below ran once for each
candidate, on 2 workers with PDK=ihp-sg13g2, and each screen's file
(build/carry_path/screen_NAME.json) was renamed to screen_NAME_cin1.json before the next screen::

    build/venv/bin/python benches/carry_path/study.py NAME --screen --corners slow_1p08V_m40C \
        --launch 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 --directions pkill pprop -j 2

The table gives the latest D arrival after the clock and the next latest.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 20

   * - Candidate
     - Latest (ns)
     - Case
     - Next case
   * - quad_strong_pairs
     - 2.223
     - pkill3
     - pkill7 (1.969)
   * - quad_tuned_paper
     - 3.148
     - pkill3
     - pkill7 (2.908)
   * - kit
     - 2.162
     - pprop6
     - pprop1 (2.092)

Both zc chains are latest when the carry-in is killed at the first bit of a group, at bit 3, then
bit 7 and bit 11. Before the launch the group over bits 3-6 propagates with its slice gate and its
group gate on, and the repeater in front of it holds CIN_N low. When A3 falls, bit 3's series pMOS
pair must pull its COUT_N high while bit 4's carry gate and both bypass gates still tie the
group's carry nodes to that CIN_N, until the enables of the slice and then of the group fall
(design review, row D1). In quad_strong_pairs pkill3 arrives 0.18 ns after kill4, the latest case
with a carry-in of 0.

The two latest cases of each screen were then searched at both corners. ``--from-screen`` searches
only at a corner that the screens hold, so the -40 C searches read the screens and the 125 C
searches named the same cases with ``--cases`` (pkill3 and pkill7 for both zc chains, pprop6 and
pprop1 for the kit). Both commands wrote build/carry_path/round2.json::

    build/venv/bin/python benches/carry_path/study.py quad_strong_pairs quad_tuned_paper kit \
        --from-screen build/carry_path/screen_quad_strong_pairs_cin1.json \
        build/carry_path/screen_quad_tuned_paper_cin1.json build/carry_path/screen_kit_cin1.json \
        --top 2 --corners slow_1p08V_m40C --results build/carry_path/round2.json -j 2
    build/venv/bin/python benches/carry_path/study.py NAME --cases CASES \
        --corners slow_1p08V_125C --results build/carry_path/round2.json -j 2

The quad figures of sections 3.1 to 3.3 were made with 0.5 fF on the carry between the slices
and on the slice enables (design review, row D6). With the 1 fF of section 2.1 the carry-in-0
screen of quad_strong_pairs was run again (kill4 at 2.039 ns against 2.030 ns, generate3 at
1.896 ns against 1.889 ns, bit 0 at 1.540 ns against 1.538 ns). Its file was renamed to
screen_quad_strong_pairs_cin0.json, and its two latest cases were searched in the same way into
build/carry_path/round2_cin0.json::

    build/venv/bin/python benches/carry_path/study.py quad_strong_pairs --screen \
        --corners slow_1p08V_m40C --launch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 \
        --directions generate kill -j 2
    build/venv/bin/python benches/carry_path/study.py quad_strong_pairs \
        --from-screen build/carry_path/screen_quad_strong_pairs_cin0.json --top 2 \
        --corners slow_1p08V_m40C --results build/carry_path/round2_cin0.json -j 2
    build/venv/bin/python benches/carry_path/study.py quad_strong_pairs --cases kill4 generate3 \
        --corners slow_1p08V_125C --results build/carry_path/round2_cin0.json -j 2

The table gives every searched period of this round. To kit divides the worse corner by the
kit-only figure over every case run, 2.355 ns (pprop6 at -40 C).

.. list-table::
   :header-rows: 1
   :widths: 24 14 16 16 10

   * - Candidate
     - Case
     - 125 C (ns)
     - -40 C (ns)
     - To kit
   * - quad_strong_pairs
     - pkill3
     - 2.265
     - 2.405
     - 1.02
   * - quad_strong_pairs
     - pkill7
     - 2.015
     - 2.150
     - 0.91
   * - quad_strong_pairs
     - kill4
     - 2.095
     - 2.215
     - 0.94
   * - quad_strong_pairs
     - generate3
     - 2.010
     - 2.085
     - 0.89
   * - quad_tuned_paper
     - pkill3
     - 3.090
     - 3.330
     - 1.41
   * - quad_tuned_paper
     - pkill7
     - 2.860
     - 3.090
     - 1.31
   * - kit
     - pprop6
     - 2.290
     - 2.355
     - 1.00
   * - kit
     - pprop1
     - 2.215
     - 2.290
     - 0.97

The group's nets moved the carry-in-0 searches of quad_strong_pairs by one or two steps (kill4 from
2.090 and 2.210 ns, generate3 from 2.000 and 2.075 ns). pkill3 of quad_strong_pairs at -40 C is
two steps above the 2.395 ns of the design review (row D1), and splits into 0.30 ns of clock to
Q, 1.92 ns from Q to the D of cout and 0.18 ns of setup. The kit's pprop6 reproduces the review's
2.355 ns.

A third round ran three chains of benches/carry_path/candidates.py that were built for the
carry-in-1 cases. quad_strong_direct is quad_strong_pairs with every enable one gate deep. In each
slice a nand2 of X0 and X1 drives the pMOS of the bypass gate and a nor2 of XN0 and XN1 (nMOS
0.74 um, pMOS 2.24 um) drives its nMOS, and the group gate is held in the same way by the two
slices' enables and their complements. It keeps the paper's bit. quad_strong_isolated is
quad_strong_pairs with S isolated on every bit (section 1), and quad_direct_isolated combines both
changes. The carry-in-1 screen ran once for each chain, in the order below, on 2 workers with
PDK=ihp-sg13g2, and each file was renamed to screen_NAME_cin1.json before the next screen::

    build/venv/bin/python benches/carry_path/study.py quad_strong_direct --screen \
        --corners slow_1p08V_m40C --launch 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 \
        --directions pkill pprop -j 2
    build/venv/bin/python benches/carry_path/study.py quad_direct_isolated --screen \
        --corners slow_1p08V_m40C --launch 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 \
        --directions pkill pprop -j 2
    build/venv/bin/python benches/carry_path/study.py quad_strong_isolated --screen \
        --corners slow_1p08V_m40C --launch 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 \
        --directions pkill pprop -j 2

The table gives the latest D arrival after the clock and the next latest, beside the kit's screen
of the second round.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 20

   * - Candidate
     - Latest (ns)
     - Case
     - Next case
   * - quad_strong_direct
     - 2.171
     - pkill3
     - pkill7 (1.916)
   * - quad_strong_isolated
     - 2.107
     - pkill3
     - pkill7 (1.867)
   * - quad_direct_isolated
     - 2.076
     - pkill3
     - pkill7 (1.844)
   * - kit
     - 2.162
     - pprop6
     - pprop1 (2.092)

Against quad_strong_pairs (2.223 ns), the one-gate enables take 52 ps off pkill3 and the isolated
S takes 116 ps. quad_strong_direct still arrives 9 ps after the kit, so its cases were not
searched in this round. In both chains with S isolated the last D is S14, about 40 ps after cout, while the
chains with the paper's bit end on cout.

quad_strong_isolated and quad_direct_isolated arrive before the kit, so their carry-in-0 cases were
screened as well, at -40 C in both directions at every bit from 0 to 15. Each file was renamed to
screen_NAME_cin0.json before the next screen::

    build/venv/bin/python benches/carry_path/study.py quad_direct_isolated --screen \
        --corners slow_1p08V_m40C --launch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 \
        --directions generate kill -j 2
    build/venv/bin/python benches/carry_path/study.py quad_strong_isolated --screen \
        --corners slow_1p08V_m40C --launch 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 \
        --directions generate kill -j 2

The table gives the later arrival at bit 0, the latest arrival and the next latest, with the
second round's screen of quad_strong_pairs for comparison.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 20

   * - Candidate
     - Bit 0 (ns)
     - Latest (ns)
     - Case
     - Next case
   * - quad_strong_isolated
     - 1.492
     - 1.906
     - kill4
     - generate3 (1.878)
   * - quad_direct_isolated
     - 1.491
     - 1.954
     - kill4
     - generate3 (1.792)
   * - quad_strong_pairs
     - 1.540
     - 2.039
     - kill4
     - generate3 (1.896)

The two latest cases of each screen were searched at both corners into
build/carry_path/round3.json. Both chains' screens gave the same four cases, so the 125 C
searches named them with ``--cases``::

    build/venv/bin/python benches/carry_path/study.py quad_direct_isolated quad_strong_isolated \
        --from-screen build/carry_path/screen_quad_direct_isolated_cin1.json \
        build/carry_path/screen_quad_strong_isolated_cin1.json --top 2 \
        --corners slow_1p08V_m40C --results build/carry_path/round3.json -j 2
    build/venv/bin/python benches/carry_path/study.py quad_direct_isolated quad_strong_isolated \
        --from-screen build/carry_path/screen_quad_direct_isolated_cin0.json \
        build/carry_path/screen_quad_strong_isolated_cin0.json --top 2 \
        --corners slow_1p08V_m40C --results build/carry_path/round3.json -j 2
    build/venv/bin/python benches/carry_path/study.py quad_direct_isolated quad_strong_isolated \
        --cases pkill3 pkill7 kill4 generate3 --corners slow_1p08V_125C \
        --results build/carry_path/round3.json -j 2

The table gives every searched period of the third round. To kit divides the worse corner by
2.355 ns, as above.

.. list-table::
   :header-rows: 1
   :widths: 24 14 16 16 10

   * - Candidate
     - Case
     - 125 C (ns)
     - -40 C (ns)
     - To kit
   * - quad_direct_isolated
     - pkill3
     - 2.205
     - 2.310
     - 0.98
   * - quad_direct_isolated
     - pkill7
     - 1.975
     - 2.080
     - 0.88
   * - quad_direct_isolated
     - kill4
     - 2.075
     - 2.190
     - 0.93
   * - quad_direct_isolated
     - generate3
     - 1.935
     - 2.005
     - 0.85
   * - quad_strong_isolated
     - pkill3
     - 2.220
     - 2.340
     - 0.99
   * - quad_strong_isolated
     - pkill7
     - 1.990
     - 2.100
     - 0.89
   * - quad_strong_isolated
     - kill4
     - 2.040
     - 2.140
     - 0.91
   * - quad_strong_isolated
     - generate3
     - 2.005
     - 2.085
     - 0.89

pkill3 stays the worst case of both chains at both corners. For quad_direct_isolated at -40 C it
splits into 0.30 ns of clock to Q, 1.77 ns from Q to the D of S14 and 0.23 ns of setup.

A fresh design review then showed that the screen's gate on arrival favours the chains with S
isolated (design review, row E2). From the last arrival to the period the paper-bit chains, which
end on cout, take about 0.18 ns, the kit 0.19 ns, and the isolated chains, which end on S14,
0.23 ns. quad_strong_direct was therefore searched at its carry-in-1 case pkill3 and at the
carry-in-0 cases kill4 and generate3 of quad_strong_pairs, at both corners, into
build/carry_path/round3.json. Its carry-in-0 screen was not run::

    build/venv/bin/python benches/carry_path/study.py quad_strong_direct \
        --cases pkill3 kill4 generate3 --corners slow_1p08V_m40C slow_1p08V_125C \
        --results build/carry_path/round3.json -j 2

The table gives its periods.

.. list-table::
   :header-rows: 1
   :widths: 24 14 16 16 10

   * - Candidate
     - Case
     - 125 C (ns)
     - -40 C (ns)
     - To kit
   * - quad_strong_direct
     - pkill3
     - 2.225
     - 2.350
     - 1.00
   * - quad_strong_direct
     - kill4
     - 2.130
     - 2.255
     - 0.96
   * - quad_strong_direct
     - generate3
     - 1.970
     - 2.050
     - 0.87

The figure of each candidate over every case run, the carry-in-0 cases included, is given below.
Both chains with S isolated lie below the kit at each corner, quad_direct_isolated by 85 ps at
125 C and 45 ps at -40 C, and quad_strong_isolated by 70 ps and 15 ps. quad_strong_direct, with
the paper's bit, lies below it by 65 ps and 5 ps over the cases searched.

.. list-table::
   :header-rows: 1
   :widths: 24 18 18 12 10 10

   * - Candidate
     - 125 C (ns)
     - -40 C (ns)
     - To kit
     - Transistors
     - Sites
   * - quad_direct_isolated
     - 2.205 (pkill3)
     - 2.310 (pkill3)
     - 0.98
     - 460
     - 692
   * - quad_strong_isolated
     - 2.220 (pkill3)
     - 2.340 (pkill3)
     - 0.99
     - 440
     - 649
   * - quad_strong_direct
     - 2.225 (pkill3)
     - 2.350 (pkill3)
     - 1.00
     - 430
     - 659
   * - quad_strong_pairs
     - 2.265 (pkill3)
     - 2.405 (pkill3)
     - 1.02
     - 410
     - 615
   * - quad_tuned_paper
     - 3.090 (pkill3)
     - 3.330 (pkill3)
     - 1.41
     - 410
     - 551
   * - kit
     - 2.290 (pprop6)
     - 2.355 (pprop6)
     - 1.00
     - 850
     - 716

4 Kit-only reference
--------------------

4.1 Synthesis
~~~~~~~~~~~~~

block/acc16/rtl/acc16.sv holds the accumulator, and block/acc16/flow/kit/ holds the smallest ORFS
configuration that synthesises it: the design, the platform, the RTL and a 2.0 ns clock on clk,
the clock of the architecture's stock run. ORFS's stock synthesis reads the typical Liberty, maps
the adder through the Kogge-Stone extra map and ABC, and writes 17 sg13g2_dfrbpq_1 and 123 gates
(850 transistors, 1298.9 um2 or 716 sites). The command, run from the repository, is::

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/block/acc16/flow/kit/config.mk \
        WORK_HOME=$PWD/build/carry_path/orfs FLOW_VARIANT=kit NUM_CORES=2 synth

4.2 OpenSTA
~~~~~~~~~~~

benches/carry_path/kit_sta.tcl times the synthesised netlist with the kit's slow Liberty
(sg13g2_stdcell_slow_1p08V_125C.lib), an ideal clock of 60 ps transition and no wire, and again
with the wires of section 2.1 set as net loads (``KIT_WIRES=1``). The command is::

    KIT_LIBERTY=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
    KIT_NETLIST=build/carry_path/orfs/results/ihp-sg13g2/acc16/kit/1_2_yosys.v \
    KIT_SDC=build/carry_path/orfs/results/ihp-sg13g2/acc16/kit/1_synth.sdc \
    KIT_WIRES=1 sta -no_init -exit benches/carry_path/kit_sta.tcl

The worst register-to-register path starts at acc[4], whose Q falls, and passes a21o_1,
a221oi_1, nand4_1, a22oi_1, nor4_1, or4_1, nor3_1 and nor4_1 to the D pin of acc[15]. Its parts
are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 16

   * - Loads
     - Clock to Q (ns)
     - Gates (ns)
     - Setup (ns)
     - Period (ns)
   * - pins only
     - 0.341
     - 1.816
     - 0.183
     - 2.340
   * - pins and the study's wires
     - 0.353
     - 1.934
     - 0.191
     - 2.478

The routed block of the architecture's stock run took 0.365, 1.96 and 0.19 ns (2.52 ns) at the
same corner.

4.3 Simulation
~~~~~~~~~~~~~~

The mapped netlist is read by yosys into JSON, its flip-flops are taken out, and every gate is
written as an instance of the kit's SPICE cell with its pins in the cell's own order. The same
testbench then times it. Since the mapping is a prefix adder, a screen ran the arrival deck at
10 ns for both directions at launching bits 1 to 15, at 125 C (``study.py kit --screen --corners
slow_1p08V_125C --launch 1 ... 15``). The latest cases were kill4 (2.101 ns), generate7 (2.081 ns)
and generate1 (2.024 ns), against 2.000 ns at bit 0. kill4 is the launch of OpenSTA's worst path.
The table gives the searched periods (``study.py kit`` and ``study.py kit --from-screen
build/carry_path/screen_kit.json --top 2``).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Case
     - 125 C (ns)
     - -40 C (ns)
   * - generate0
     - 2.190
     - 2.260
   * - kill0
     - 2.160
     - 2.215
   * - kill4
     - 2.280
     - 2.340
   * - generate7
     - 2.270
     - 2.340

With a carry-in of 0 the kit-only figure is therefore 2.280 ns at 125 C and 2.340 ns at -40 C.
The mapping is 3% slower cold. With a carry-in of 1 pprop6 is later still, at 2.290 and 2.355 ns
(section 3.4), which is the kit-only figure over every case run.

4.4 Second way
~~~~~~~~~~~~~~

OpenSTA's period with the study's wires (2.478 ns) and the simulated period at 125 C (2.280 ns)
time the same path from the same cells in two ways. The simulation is 8.0% below OpenSTA, within
the 10% that this comparison allows, and on the expected side, since OpenSTA takes the worst arc
and transition of every gate where the simulated vector sensitises one. Without wires OpenSTA gives
2.340 ns, 2.6% above the simulation with wires.

The time step was checked on quad_strong_pairs at its worst case (kill4 at -40 C). With a largest
step of 10 ps instead of 50 ps the search gave 2.200 ns against 2.210 ns, two steps of the search
(``study.py quad_strong_pairs --corners slow_1p08V_m40C --launch 4 --directions kill --max-step
0.01 --results build/carry_path/fine.json``).

5 Choice
--------

The lowest chain over every case run is quad_direct_isolated, 2.205 ns at 125 C and 2.310 ns at
-40 C, both for pkill3, against 2.290 and 2.355 ns for the kit-only mapping (pprop6), with 460
transistors in about 692 sites against 850 and 716. It isolates S on every bit, so its bit is not
the paper's 20-transistor circuit but a 22-transistor bit, a departure from the specification's
cell. A fresh design review of that choice did not take it (design review, section 7). Its margin
of 45 ps at -40 C is what the drawn bit's own parasitics add to quad_strong_pairs (row E1), and
quad_strong_direct, which keeps the paper's bit with the same one-gate-deep enables, had been left
out on its screen alone (row E2). quad_strong_direct was therefore searched as well (section 3.4).
The table compares the chains that keep the paper's bit with the lowest one, each at its worst
case over every case run.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 14 10 12 10

   * - Chain
     - Bit
     - 125 C (ns)
     - -40 C (ns)
     - To kit
     - Transistors
     - Sites
   * - quad_strong_pairs
     - paper's
     - 2.265 (pkill3)
     - 2.405 (pkill3)
     - 1.02
     - 410
     - 615
   * - quad_strong_direct
     - paper's
     - 2.225 (pkill3)
     - 2.350 (pkill3)
     - 1.00
     - 430
     - 659
   * - quad_direct_isolated
     - S isolated
     - 2.205 (pkill3)
     - 2.310 (pkill3)
     - 0.98
     - 460
     - 692
   * - kit
     -
     - 2.290 (pprop6)
     - 2.355 (pprop6)
     - 1.00
     - 850
     - 716

The standing choice keeps the paper's 20-transistor bit at the sizes of quad_strong_pairs, which
zc_fa20c_1 holds as drawn, with the slice and group of quad_strong_direct (enables one gate deep)
and repeaters of drive 4 and 8. It lies below the kit by 65 ps at 125 C but by only one step of
the search (5 ps) at -40 C, while the drawn bit's parasitics moved quad_strong_pairs by 45 ps. The
choice between quad_strong_direct and
quad_direct_isolated is made again before the slice is drawn (build step 4), with both sides
timed on extracted netlists, the kit's cells included. Until then no candidate is shown to beat
the kit-only mapping, and the comparison stands in the pending list as the miss
carry_path_beats_kit.

5.1 Bit
~~~~~~~

The bit is the paper's 20-transistor circuit. Only the series pairs change from the schematic as
first drawn: they are doubled to two fingers, because they alone drive the carry when it starts
inside a group. zc_fa20c_1 is drawn with the sizes below. Every gate is 0.13 um long.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 18 12 10

   * - Device
     - Kind
     - Gate
     - Between
     - Width (um)
     - Fingers
   * - MN0
     - sg13_lv_nmos
     - B
     - VSS and BN
     - 0.74
     - 1
   * - MP0
     - sg13_lv_pmos
     - B
     - VDD and BN
     - 1.12
     - 1
   * - MN1
     - sg13_lv_nmos
     - A
     - BN and X
     - 0.40
     - 1
   * - MP1
     - sg13_lv_pmos
     - A
     - B and X
     - 0.62
     - 1
   * - MN2
     - sg13_lv_nmos
     - BN
     - A and X
     - 0.40
     - 1
   * - MP2
     - sg13_lv_pmos
     - B
     - A and X
     - 0.62
     - 1
   * - MN3
     - sg13_lv_nmos
     - A
     - B and XN
     - 0.40
     - 1
   * - MP3
     - sg13_lv_pmos
     - A
     - BN and XN
     - 0.62
     - 1
   * - MN4
     - sg13_lv_nmos
     - B
     - A and XN
     - 0.40
     - 1
   * - MP4
     - sg13_lv_pmos
     - BN
     - A and XN
     - 0.62
     - 1
   * - MP5
     - sg13_lv_pmos
     - CIN_N
     - XN and S
     - 0.62
     - 1
   * - MN5
     - sg13_lv_nmos
     - CIN_N
     - X and S
     - 0.40
     - 1
   * - MN6
     - sg13_lv_nmos
     - X
     - CIN_N and S
     - 0.40
     - 1
   * - MP6
     - sg13_lv_pmos
     - XN
     - CIN_N and S
     - 0.62
     - 1
   * - MP7
     - sg13_lv_pmos
     - A
     - VDD and CP
     - 2.24
     - 2
   * - MP8
     - sg13_lv_pmos
     - B
     - CP and COUT_N
     - 2.24
     - 2
   * - MN7
     - sg13_lv_nmos
     - A
     - VSS and CN
     - 1.48
     - 2
   * - MN8
     - sg13_lv_nmos
     - B
     - CN and COUT_N
     - 1.48
     - 2
   * - MN9
     - sg13_lv_nmos
     - X
     - CIN_N and COUT_N
     - 0.74
     - 1
   * - MP9
     - sg13_lv_pmos
     - XN
     - CIN_N and COUT_N
     - 1.12
     - 1

The isolated bit of quad_direct_isolated keeps the XOR module, the carry gate and the series
pairs, and changes the S stage. A local inverter (MN12 of 0.30 um and MP12 of 0.42 um) makes CIN
from CIN_N. Two transmission gates then select S, from XN while CIN is high (MN5 gated by CIN and
MP5 by CIN_N) and from X while CIN_N is high (MN6 gated by CIN_N and MP6 by CIN), so that CIN_N
drives gates only. In the paper's bit MN6 and MP6 pass CIN_N itself to S. The study's schematic
check (benches/carry_path/circuits.py, bit_from_cdl) reads the paper's bit only, so a CDL of the
isolated bit would need a reader of its own (design review, row E5).

5.2 Slice and group
~~~~~~~~~~~~~~~~~~~

zc_fa2c_1 holds two such bits with the carry between them inside. Its bypass transmission gate
(1.48/2.24 um, two fingers each) passes CIN_N to COUT_N while X0 and X1 are both high. The enable
is one gate deep: a nand2 of X0 and X1 (0.74/1.12 um) drives the gate's pMOS, and a nor2 of XN0 and
XN1 (nMOS 0.74 um, pMOS 2.24 um) drives its nMOS. Every four bits a second gate of the same sizes
passes the group's CIN_N to its COUT_N. It is held in the same way by a nand2 of the two slices'
enables and a nor2 of their complements. The slice must therefore bring out its enable and its
complement, and the group gate (10 transistors) needs a cell that the plan does not hold yet.
With the paper's bit this slice and group make quad_strong_direct, and with the isolated bit
quad_direct_isolated. With an enable of a nand2 and an inverter, as in quad_strong_pairs, the
isolated bit gives quad_strong_isolated, 30 ps slower at -40 C. The group gate drives the upper
slice's COUT_N net, which then has two drivers, and its form must be settled before the slice is
drawn (design review, rows D2 and E3). Of the chains of slices without a group gate,
slice_isolated was screened over launching bits and reached 1.06 of the kit before the carry-in-1
cases, and slice_tuned reached 1.910 ns at bit 0 and -40 C but was not screened.

5.3 Repeaters and map
~~~~~~~~~~~~~~~~~~~~~

A repeater of drive 4 then drive 8 (inverters of 2.96/4.48 um and 5.92/8.96 um) restores the
carry after bits 2, 6 and 10, in front of each group, and zc_cinv_2 ends the chain, its COUT giving
cout. zc_cinv_2 alone after every 8 bits, as the specification places it, gives 2.93 times the
kit's period over every case run (paper8, bit 0 only). The map that the study timed is: bit 0 as
in the architecture, zc_fa2c_1 on bits 1-2, a repeater, groups of two zc_fa2c_1 on bits 3-6, 7-10
and 11-14, each after a repeater, zc_fa20c_1 alone on bit 15, and zc_cinv_2.

These choices change the plan in three places, each a departure from the specification that
stands in the pending list:

- the repeater's drive and spacing
- a cell for the group gate, with the enable and its complement brought out of zc_fa2c_1
- the map of section 8 of the architecture

Isolating S in the bit would be a fourth, and it waits for the comparison on extracted netlists.

6 Extracted chain
-----------------

The chain bench carry_chain (signoff/zc.chain.toml, deck benches/carry_chain.sp) times the chain
of the zc_cinv_2 sizing sweep from extracted cells. An sg13g2_inv_1 drives CIN_N of zc_cinv_2 from
a ramp of 100 ps, four zc_fa20c_1 bits propagate (A at 1, B at 0), every S carries 3 fF and the D
pin of an sg13g2_dfrbpq_1, every carry node carries 1 fF, and a second zc_cinv_2 loads the last
COUT_N. The delay runs from CIN_N to the fourth bit's COUT_N. The bits are zc_fa20c_1, the
paper's bit at the sizes of quad_strong_pairs, and not the isolated bit of section 5.1. The figures
of the following table were taken on the former zc_cinv_2, which drove COUT_N from COUT through a
second inverter, both inverters of 1.48/2.24 um. Its schematic estimate is the chain copy of that
cell's sizing sweep, made with this study's estimates of diffusion and wiring. Neither column was
run again on the redrawn cell. The table compares the two edge by edge.

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 18 12

   * - Corner
     - Edge
     - Schematic (ps)
     - Extracted (ps)
     - Ratio
   * - typ_1p20V_25C
     - rise
     -
     - 525.0
     -
   * - typ_1p20V_25C
     - fall
     -
     - 446.0
     -
   * - slow_1p08V_125C
     - rise
     - 1016.4
     - 857.2
     - 0.84
   * - slow_1p08V_125C
     - fall
     - 871.6
     - 743.2
     - 0.85
   * - slow_1p08V_m40C
     - rise
     - 1061.4
     - 895.9
     - 0.84
   * - slow_1p08V_m40C
     - fall
     - 864.7
     - 749.7
     - 0.87

The extracted figures come from the bench's run within ``signoff run signoff/zc.toml``, the last
stage of .ci/run, whose logs lie in build/signoff/zc/spec/carry_chain/. The extracted chain is 13 to 16% faster
than the schematic estimate on every edge, and the rising edge stays the slower one. The estimate
gives every device the unshared diffusion of the kit's schematic cells, where the drawn bit shares
diffusion inside its stacks. The difference was not broken down further.

OpenSTA times the same path (benches/carry_chain.v) from the committed Liberty at 0.266 ns at typ
and 0.441 ns at slow, so the bench takes 1.97 and 1.94 times OpenSTA's figure, beyond the bound of
1.10 of the row chain_sta_ratio. The row fails and stands in the pending list. Every S load hangs
on the carry node through the sum transmission gate of a propagating bit, and no pin capacitance in
Liberty holds it (design review R8 and S1). The clock of the accumulator must therefore come from
the simulation of its routed path, not from OpenSTA alone.

An Elmore estimate of the path from the extracted resistances and capacitances of the redrawn
zc_cinv_2 and of one bit (``benches/carry_chain_elmore.py --corner CORNER --log RUN_LOG``) is
compared with the bench on the same cells. Its first stage is the repeater's inner inverter
charging the inner node cin, and the ladder starts at the COUT_N inverter. The bench figures come
from ``signoff sim signoff/zc.toml carry_chain --corner CORNER --samples 0`` at typ_1p20V_25C and
slow_1p08V_125C, and the estimate was run on each of those run.log files. The ratios of the bench
to the estimate are the following.

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 18 12

   * - Corner
     - Edge
     - Elmore (ns)
     - Bench (ns)
     - Ratio
   * - typ_1p20V_25C
     - rise
     - 0.402
     - 0.580
     - 1.44
   * - typ_1p20V_25C
     - fall
     - 0.347
     - 0.492
     - 1.42
   * - slow_1p08V_125C
     - rise
     - 0.635
     - 0.944
     - 1.49
   * - slow_1p08V_125C
     - fall
     - 0.571
     - 0.816
     - 1.43

The bench and the estimate agree within the factor of 2 that the test of the estimate allows
(tests/test_carry_chain.py), and the estimate is the lower on every edge.

7 Limits
--------

The figures of sections 3 to 5 are schematic estimates. Diffusion is counted without sharing, and
every wire is the estimate of section 2.1. Only the chain of section 6 was extracted, and the
kit's cells were never run with layout parasitics. The zc chains were screened over launching bits
at -40 C only, and their two latest cases searched at both corners. The kit-only mapping was
screened at 125 C with a carry-in of 0 and at -40 C with a carry-in of 1, and no carry-in-1 case
was screened at 125 C. The cases with a carry-in of 1 were screened for quad_strong_pairs,
quad_tuned_paper, quad_strong_direct, quad_strong_isolated, quad_direct_isolated and the kit, and
searched for all of them. The carry-in-0 cases of quad_strong_direct were not screened, and it was
searched at kill4 and generate3, the latest carry-in-0 cases of quad_strong_pairs. No other
candidate was run with a carry-in of 1, and quad_strong_isolated_low, quad_strong_isolated_r28,
quad_strong_isolated_carry and quad_direct_isolated_carry are among them. The bit-0 cases of
quad_strong_isolated and quad_direct_isolated were screened at -40 C (last D at 1.49 ns) but not
searched. Of the quad figures made with 0.5 fF on the group's inner nets, only the carry-in-0
screen and searches of quad_strong_pairs were run again, and the rest of sections 3.1 to 3.3 and
the time-step check of section 4.4 were not. The time-step check was not run on quad_strong_direct
or on the chains with S isolated. The candidates of section 3.1 without a screen carry bit-0
figures only. Only one bit of acc toggles in each case, with din held, so a vector that switches
several propagate signals while the carry moves, which turns bypass gates on and off during the
ripple, was not run by the study (design review, row E9). Both the kit and the zc figures use an
ideal clock with no skew or uncertainty.

The 8-bit chain bench of section 8 of the zonal-carry architecture starts its carry at the
repeater. In the chains with groups the worst case starts inside a group, where a carry-in of 1 is
killed at bit 3 (pkill3), and its last D arrives 0.59 ns after that of the carry from bit 0 in the
screens of quad_direct_isolated at -40 C. That bench and the routed-path simulation must therefore
launch the carry at the group's first bits (pkill3, kill4 and generate3) as well as at bit 0.
