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
chain, and its COUT is cout.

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
       slice's own.
   * - Group of four bits
     - Two slices and one more bypass gate from the group's CIN_N to its COUT_N, held by both
       slices' enables through a nand2 and an inverter.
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
   * - Node inside a zc cell (X, XN, BN, local CIN, enables)
     - 0.5 fF (a node between two series devices has its diffusion only)
   * - Carry node between zc cells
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
moves the launching bit over all 16 bits.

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
(zc/char/logs.py). A zc run takes about 12 s and a run of the kit-only mapping about 50 s.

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

The kit-only figure is therefore 2.280 ns at 125 C and 2.340 ns at -40 C. The mapping is 3% slower
cold.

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

quad_strong_pairs is chosen. It is the only candidate below the kit-only mapping at both corners
over every launching bit searched: 2.090 ns at 125 C and 2.210 ns at -40 C against 2.280 and
2.340 ns, 0.94 of the kit, with 410 transistors and about 615 sites against 850 and 716. The
margin is 6% on a schematic with estimated wires, so the extracted chain bench and the routed
path must confirm it (design review, row F4).

5.1 Bit
~~~~~~~

The bit is the paper's 20-transistor circuit. In the tuned group, isolating S on both bits gained
one step of the search at bit 0 (quad_tuned_isolated against quad_tuned_paper), so the circuit of
the specification is kept. Only the
series pairs change from the schematic as first drawn: they are doubled to two fingers, because
they alone drive the carry when it starts inside a group. zc_fa20c_1 must be drawn with the sizes
below. Every gate is 0.13 um long.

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

5.2 Slice and group
~~~~~~~~~~~~~~~~~~~

zc_fa2c_1 holds two such bits with the carry between them inside. Its bypass transmission gate
(1.48/2.24 um, two fingers each) passes CIN_N to COUT_N while X0 and X1 are both high, and its
enable comes from a nand2 of X0 and X1 and an inverter, both of 0.74/1.12 um. Every four bits a
second gate of the same sizes passes the group's CIN_N to its COUT_N, held by the two slices'
enables through another nand2 and inverter of 0.74/1.12 um. The slice must therefore bring its
enable out, and the group gate (8 transistors) needs a cell that the plan does not hold yet. Of
the chains of slices without a group gate, slice_isolated was screened over launching bits and
reached 1.06 of the kit, and slice_tuned reached 1.910 ns at bit 0 and -40 C but was not
screened.

5.3 Repeaters and map
~~~~~~~~~~~~~~~~~~~~~

A repeater of drive 4 then drive 8 (inverters of 2.96/4.48 um and 5.92/8.96 um) restores the
carry after bits 2, 6 and 10, in front of each group, and zc_cinv_2 ends the chain, its COUT giving
cout. zc_cinv_2 alone after every 8 bits, as the specification places it, gives 2.95 times the
kit's period (paper8). The map that the study timed is: bit 0 as in the architecture, zc_fa2c_1 on
bits 1-2, a repeater, groups of two zc_fa2c_1 on bits 3-6, 7-10 and 11-14, each after a repeater,
zc_fa20c_1 on bit 15, and zc_cinv_2.

These choices change the plan in three places, the repeater's drive and spacing, a cell for the
group gate with an enable pin on zc_fa2c_1, and the map of section 8 of the architecture, so they
go to a design review before the slice is drawn.

6 Limits
--------

The figures are schematic estimates. No layout was extracted, diffusion is counted without
sharing, and every wire is the estimate of section 2.1. The zc chains were screened over launching
bits at -40 C only, and their two latest cases searched at both corners, while the kit-only mapping
was screened at 125 C. The candidates of section 3.1 without a screen carry bit-0 figures only.
Only one bit of acc toggles in each case, with din held, so a vector that switches several
propagate signals while the carry moves, which turns bypass gates on and off during the ripple,
was not run. Both the kit and the zc figures use an ideal clock with no skew or uncertainty.

The 8-bit chain bench of section 8 of the zonal-carry architecture starts its carry at the
repeater. In
the chosen chain the worst case starts inside a group and is 0.5 ns slower than the carry from bit
0, so that bench and the routed-path simulation must launch the carry at the group's first bits
(kill4 and generate3) as well as at bit 0.
