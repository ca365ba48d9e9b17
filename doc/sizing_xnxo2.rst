..  ===========================================================================
..  doc/sizing_xnxo2.rst  schematic sizing of zc_xnxo2_1 over three corners
..  ===========================================================================

zc_xnxo2_1 sizing
=================

1 Circuit
---------

zc_xnxo2_1 is the 10-transistor XOR-XNOR module that "Design of Low Power and Process Control
Hybrid Adder with Complemented Carry Structure" (section 3) borrows from J. Kandpal et al.,
"High-Speed Hybrid-Logic Full Adder Using High-Performance 10-T XOR-XNOR Cell". An inverter
makes BN from B. X is driven by a pass pair gated by A (MN1 from BN, MP1 from B) and by a
transmission gate that passes A while B is low. XN is driven by a pass pair gated by A (MN3 from B,
MP3 from BN) and by a transmission gate that passes A while B is high. In every input vector the
devices that conduct all pass the same level, and one of them passes it at full swing, so neither
output needs a restoring stage to reach a rail.

The schematic is cells/zc_xnxo2_1/zc_xnxo2_1.cdl. The table below gives its devices with the
widths chosen in section 3. Every gate is 0.13 um long.

.. list-table::
   :header-rows: 1
   :widths: 10 16 8 16 12

   * - Device
     - Kind
     - Gate
     - Between
     - Width (um)
   * - MN0
     - sg13_lv_nmos
     - B
     - VSS and BN
     - 0.74
   * - MP0
     - sg13_lv_pmos
     - B
     - VDD and BN
     - 1.12
   * - MN1
     - sg13_lv_nmos
     - A
     - BN and X
     - 0.40
   * - MP1
     - sg13_lv_pmos
     - A
     - B and X
     - 0.62
   * - MN2
     - sg13_lv_nmos
     - BN
     - A and X
     - 0.40
   * - MP2
     - sg13_lv_pmos
     - B
     - A and X
     - 0.62
   * - MN3
     - sg13_lv_nmos
     - A
     - B and XN
     - 0.40
   * - MP3
     - sg13_lv_pmos
     - A
     - BN and XN
     - 0.62
   * - MN4
     - sg13_lv_nmos
     - B
     - A and XN
     - 0.40
   * - MP4
     - sg13_lv_pmos
     - BN
     - A and XN
     - 0.62

All four pass nMOS share one width and all four pass pMOS share another, so every poly column of
the layout carries one nMOS and one pMOS width. Only the inverter differs. The total width is
5.94 um.

2 Testbench
-----------

The testbench is benches/xnxo2_sizing.sp, filled in by benches/size_xnxo2.py. A and B are each
driven by a kit sg13g2_inv_1, whose own input is a linear ramp of 100 ps from rail to rail, so the
pass inputs see a real driver and the current that flows back through the transmission gates.
X and XN each carry the input of one sg13g2_inv_1 and 2 fF of wire to ground. The kit's models are
loaded with ``.lib cornerMOSlv.lib`` through the kit's .spiceinit, with PDK=ihp-sg13g2 and one
ngspice thread a run. The corners are the following.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 14

   * - Corner
     - Models
     - Supply (V)
     - Temperature (C)
   * - typ_1p20V_25C
     - mos_tt
     - 1.20
     - 25
   * - slow_1p08V_125C
     - mos_ss
     - 1.08
     - 125
   * - fast_1p32V_m40C
     - mos_ff
     - 1.32
     - -40

One transient walks AB through 00, 01, 11, 10, 00, 10, 11, 01 and 00, with one edge every 1 ns
from 1 ns on. Each of the eight single-input edges is taken exactly once and each vector is held
twice. The measures of each window are these:

- The settled level of X and XN is read 20 ps before the next edge, 0.98 ns after the last one.
- The delay runs from the 50% crossing of the switching input pin to the last 50% crossing of the
  output within the window, in the expected direction.
- The stage delay runs from the 50% point of the driver's input ramp to the same output crossing,
  so it includes the driver slowed by the cell's input load.
- The slew is the 20% to 80% time of the output's last transition, the kit Liberty's thresholds.
- An output that crosses 50% more than once in a window is counted as a glitch.

A run fails, with a message naming the deck, on a non-zero ngspice exit, on any line holding
"error", "failed", "timestep too small", "singular matrix" or "could not find", on a measure line
that does not parse or holds no finite number, and on any measure that is missing or printed
twice. The maximum time step is 10 ps, and a finer step was not tried with
the final command.

3 Sweep and selection
---------------------

Every sizing of the family of section 1 on the following grid was simulated at all three corners.
The grid stops near the kit's widest single-finger devices, so that every point can be drawn in
one diffusion strip a row.

.. list-table::
   :header-rows: 1
   :widths: 24 40

   * - Devices
     - Widths (um)
   * - pass nMOS (MN1 to MN4)
     - 0.30 to 0.80 in steps of 0.10
   * - pass pMOS (MP1 to MP4)
     - 0.42 to 1.12 in steps of 0.10
   * - inverter (MN0 and MP0)
     - 0.42 and 0.64, 0.55 and 0.84, 0.74 and 1.12, or the pass widths

The total of the ten widths is bounded by 8.68 um, the total width of sg13g2_xor2_1 as read from
the kit's CDL, which gives one of the two outputs. Of the 192 grid points, 181 lie within the
bound, and all 181 keep X and XN within 10% of a rail at every corner. Among those, the sizing
with the least worst delay at slow_1p08V_125C is selected, and a tie would go to the smaller total
width. The eight fastest sizings at the slow corner are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 10 10 10 10 12 12

   * - Pass n (um)
     - Pass p (um)
     - Inv n (um)
     - Inv p (um)
     - Total (um)
     - Worst delay (ps)
     - Worst stage (ps)
   * - 0.40
     - 0.62
     - 0.74
     - 1.12
     - 5.94
     - 160.5
     - 228.5
   * - 0.50
     - 0.82
     - 0.74
     - 1.12
     - 7.14
     - 160.9
     - 238.1
   * - 0.30
     - 0.52
     - 0.74
     - 1.12
     - 5.14
     - 163.4
     - 231.2
   * - 0.50
     - 0.72
     - 0.74
     - 1.12
     - 6.74
     - 164.2
     - 231.1
   * - 0.40
     - 0.72
     - 0.74
     - 1.12
     - 6.34
     - 164.8
     - 237.9
   * - 0.60
     - 0.92
     - 0.74
     - 1.12
     - 7.94
     - 165.0
     - 241.1
   * - 0.60
     - 1.02
     - 0.74
     - 1.12
     - 8.34
     - 166.6
     - 248.8
   * - 0.50
     - 0.92
     - 0.74
     - 1.12
     - 7.54
     - 168.2
     - 246.5

The selected sizing (pass 0.40 and 0.62 um, inverter 0.74 and 1.12 um) also has the least worst
stage delay of the grid, 228.5 ps. The width bound is not active, because wider pass devices add
more capacitance on A, B, BN and the outputs than they add drive. The optimum is flat, and the
eight fastest sizings lie within 8 ps.

The inverter sits at the top of its range in all eight. Both worst arcs wait for BN (B rising
turns X low through MN1, and B falling turns XN high through MP3), so the inverter sets the worst
delay. A wider inverter lies outside the grid, which keeps to the kit's usual single-finger
widths, and was not simulated.

4 Levels
--------

The lowest high and the highest low of each output over every vector are given below per corner,
beside the outputs of sg13g2_xor2_1 and sg13g2_xnor2_1 driven and loaded the same way. The limit is
10% of the supply from each rail. Every level of zc_xnxo2_1 is within 0.01 mV of its rail, and
there is no corner at which the module loses swing.

.. list-table::
   :header-rows: 1
   :widths: 18 16 6 12 12 10 10 8

   * - Corner
     - Cell
     - Pin
     - Lowest high (V)
     - Highest low (V)
     - High limit (V)
     - Low limit (V)
     - Result
   * - typ_1p20V_25C
     - zc_xnxo2_1
     - X
     - 1.2000
     - 0.0000
     - 1.0800
     - 0.1200
     - pass
   * - typ_1p20V_25C
     - zc_xnxo2_1
     - XN
     - 1.2000
     - 0.0000
     - 1.0800
     - 0.1200
     - pass
   * - typ_1p20V_25C
     - sg13g2_xor2_1
     - X
     - 1.1998
     - 0.0002
     - 1.0800
     - 0.1200
     - pass
   * - typ_1p20V_25C
     - sg13g2_xnor2_1
     - Y
     - 1.1997
     - 0.0002
     - 1.0800
     - 0.1200
     - pass
   * - slow_1p08V_125C
     - zc_xnxo2_1
     - X
     - 1.0800
     - 0.0000
     - 0.9720
     - 0.1080
     - pass
   * - slow_1p08V_125C
     - zc_xnxo2_1
     - XN
     - 1.0800
     - 0.0000
     - 0.9720
     - 0.1080
     - pass
   * - slow_1p08V_125C
     - sg13g2_xor2_1
     - X
     - 1.0795
     - 0.0005
     - 0.9720
     - 0.1080
     - pass
   * - slow_1p08V_125C
     - sg13g2_xnor2_1
     - Y
     - 1.0793
     - 0.0003
     - 0.9720
     - 0.1080
     - pass
   * - fast_1p32V_m40C
     - zc_xnxo2_1
     - X
     - 1.3200
     - 0.0000
     - 1.1880
     - 0.1320
     - pass
   * - fast_1p32V_m40C
     - zc_xnxo2_1
     - XN
     - 1.3200
     - 0.0000
     - 1.1880
     - 0.1320
     - pass
   * - fast_1p32V_m40C
     - sg13g2_xor2_1
     - X
     - 1.3199
     - 0.0001
     - 1.1880
     - 0.1320
     - pass
   * - fast_1p32V_m40C
     - sg13g2_xnor2_1
     - Y
     - 1.3198
     - 0.0001
     - 1.1880
     - 0.1320
     - pass

5 Delays
--------

The worst delay, stage delay and slew of each output are given below per corner, beside the kit's
XOR and XNOR cells in the same testbench. The arcs are written as input and edge, then output and
edge (r rising, f falling). No output of any cell glitched in any window.

.. list-table::
   :header-rows: 1
   :widths: 16 14 5 9 10 9 10 9 10

   * - Corner
     - Cell
     - Pin
     - Delay (ps)
     - Arc
     - Stage (ps)
     - Arc
     - Slew (ps)
     - Arc
   * - typ_1p20V_25C
     - zc_xnxo2_1
     - X
     - 95.8
     - Br Xf
     - 151.7
     - Br Xf
     - 114.4
     - Ar Xr
   * - typ_1p20V_25C
     - zc_xnxo2_1
     - XN
     - 101.5
     - Bf XNr
     - 151.5
     - Bf XNr
     - 137.3
     - Br XNr
   * - typ_1p20V_25C
     - sg13g2_xor2_1
     - X
     - 105.0
     - Br Xr
     - 152.8
     - Br Xr
     - 86.8
     - Af Xr
   * - typ_1p20V_25C
     - sg13g2_xnor2_1
     - Y
     - 94.8
     - Ar Yr
     - 142.8
     - Ar Yr
     - 89.9
     - Af Yr
   * - slow_1p08V_125C
     - zc_xnxo2_1
     - X
     - 156.5
     - Br Xf
     - 228.5
     - Br Xf
     - 177.0
     - Bf Xf
   * - slow_1p08V_125C
     - zc_xnxo2_1
     - XN
     - 160.5
     - Bf XNr
     - 224.7
     - Bf XNr
     - 209.6
     - Br XNr
   * - slow_1p08V_125C
     - sg13g2_xor2_1
     - X
     - 165.1
     - Br Xr
     - 225.8
     - Br Xr
     - 131.4
     - Af Xr
   * - slow_1p08V_125C
     - sg13g2_xnor2_1
     - Y
     - 151.6
     - Ar Yr
     - 212.5
     - Ar Yr
     - 136.3
     - Af Yr
   * - fast_1p32V_m40C
     - zc_xnxo2_1
     - X
     - 64.1
     - Br Xf
     - 107.9
     - Br Xf
     - 77.7
     - Bf Xf
   * - fast_1p32V_m40C
     - zc_xnxo2_1
     - XN
     - 67.1
     - Bf XNr
     - 107.8
     - Bf XNr
     - 92.2
     - Br XNr
   * - fast_1p32V_m40C
     - sg13g2_xor2_1
     - X
     - 69.8
     - Br Xr
     - 106.3
     - Br Xr
     - 57.9
     - Af Xr
   * - fast_1p32V_m40C
     - sg13g2_xnor2_1
     - Y
     - 64.8
     - Af Yf
     - 101.2
     - Ar Yr
     - 59.9
     - Af Yr

At the slow corner the worst delay of zc_xnxo2_1 is 160.5 ps, against 165.1 ps for sg13g2_xor2_1
and 151.6 ps for sg13g2_xnor2_1, and the one cell gives both outputs. Counted from the driver's
input, the worst stage of zc_xnxo2_1 is 228.5 ps against 225.8 ps and 212.5 ps. Once the load
that the pass inputs put on their drivers is counted, the module is therefore no faster than
either kit cell. Its outputs are also slower to settle than the kit's. The worst slew is 209.6 ps at the slow corner against 131.4 ps and
136.3 ps, because X and XN come through pass devices with no restoring stage, and the sum and
carry gates of zc_fa20c_1 will see these slews.

The sixteen arcs at the slow corner follow, in the order of the walk.

.. list-table::
   :header-rows: 1
   :widths: 6 6 10 10 10 10

   * - Edge
     - Vector
     - Arc
     - Delay (ps)
     - Stage (ps)
     - Slew (ps)
   * - 1
     - 00 to 01
     - Br Xr
     - 132.3
     - 192.8
     - 167.6
   * - 1
     - 00 to 01
     - Br XNf
     - 93.2
     - 153.7
     - 136.4
   * - 2
     - 01 to 11
     - Ar Xf
     - 122.3
     - 190.6
     - 136.1
   * - 2
     - 01 to 11
     - Ar XNr
     - 62.7
     - 130.9
     - 173.8
   * - 3
     - 11 to 10
     - Bf Xr
     - 92.9
     - 149.2
     - 152.7
   * - 3
     - 11 to 10
     - Bf XNf
     - 109.2
     - 165.5
     - 142.6
   * - 4
     - 10 to 00
     - Af Xf
     - 57.5
     - 119.1
     - 145.0
   * - 4
     - 10 to 00
     - Af XNr
     - 128.1
     - 189.6
     - 159.4
   * - 5
     - 00 to 10
     - Ar Xr
     - 62.6
     - 130.9
     - 174.1
   * - 5
     - 00 to 10
     - Ar XNf
     - 122.8
     - 191.1
     - 136.2
   * - 6
     - 10 to 11
     - Br Xf
     - 156.5
     - 228.5
     - 136.0
   * - 6
     - 10 to 11
     - Br XNr
     - 99.5
     - 171.4
     - 209.6
   * - 7
     - 11 to 01
     - Af Xr
     - 127.9
     - 189.4
     - 160.1
   * - 7
     - 11 to 01
     - Af XNf
     - 57.1
     - 118.7
     - 144.9
   * - 8
     - 01 to 00
     - Bf Xf
     - 91.2
     - 155.3
     - 177.0
   * - 8
     - 01 to 00
     - Bf XNr
     - 160.5
     - 224.7
     - 159.7

6 Second simulation
-------------------

The delays and levels of zc_xnxo2_1 are simulated a second time in benches/xnxo2_check.sp. There
each edge has a copy of its own with its own sources, built from the walk's vectors rather than
from the walk deck's waveforms, and measured with a plain first-crossing trigger and target. The
levels come from the DC operating point of each copy's starting vector. The script fails if any
delay differs by more than 2% (1 ps at least) or any level by more than 5 mV. The largest gaps
found are given below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 14 14 14

   * - Corner
     - Worst arc
     - Walk (ps)
     - Single edge (ps)
     - Largest delay gap (ps)
     - Largest level gap (mV)
   * - typ_1p20V_25C
     - Bf XNr
     - 101.5
     - 101.5
     - 0.01
     - 0.000
   * - slow_1p08V_125C
     - Bf XNr
     - 160.5
     - 160.6
     - 0.01
     - 0.002
   * - fast_1p32V_m40C
     - Bf XNr
     - 67.1
     - 67.1
     - 0.01
     - 0.001

7 Limits of this study
----------------------

The figures are those of the schematic, with no layout parasitics. The architecture holds the
sizing after extraction, and the delay matrices and Liberty of later steps are taken on the
extracted netlists. The testbench uses one input ramp and one load, not the Liberty grid. The
input capacitance of A and B was not measured, and because A and B see the output loads through
the transmission gates, a lumped input capacitance will describe them only approximately. The
stage delays above show the effect with the kit's inv_1 as driver. Neither the B inverter wider
than 0.74 and 1.12 um nor unequal pass widths were simulated.

8 Reproduction
--------------

Every figure in this report comes from one run of the following command, which wrote its deck
and ngspice output per run under build/sizing/workerN/ and all figures to
build/sizing/summary.json.

::

    python3 benches/size_xnxo2.py --workers 2

It ran 36 sweep decks (12 batches of up to 16 sizings at each corner), 3 decks of the schematic
beside the kit cells and 3 second-simulation decks, and took 97 s on 2 workers. Runs of the same
command here took between 66 s and 102 s, as the load on the machine varied. It exits non-zero if
the schematic's widths are not the selected ones, or if the schematic misses the level limit at
any corner. The tests of the script's picks, limits and output parsing run with
``python3 -m pytest tests/test_size_xnxo2.py``.
