..  ===========================================================================
..  doc/sizing_cinv.rst  sizing sweep and layout of zc_cinv_2
..  ===========================================================================

zc_cinv_2 sizing
================

1 Design
--------

zc_cinv_2 is the carry inverter and repeater of the library. A first inverter drives COUT from
CIN_N, and a second inverter drives COUT_N from COUT, so COUT is the true carry and COUT_N is
CIN_N restored. At the end of a chain COUT gives the accumulator's cout, a flip-flop D pin on a
routed net. Inside a chain COUT_N drives the CIN_N of the next bits, and COUT is left open. The
ports are the following.

.. list-table::
   :header-rows: 1
   :widths: 12 12 40

   * - Port
     - Direction
     - Function
   * - CIN_N
     - input
     - complemented carry in
   * - COUT
     - output
     - not CIN_N, drive 2
   * - COUT_N
     - output
     - CIN_N restored, drive 2
   * - VDD
     - supply
     - 1.2 V nominal
   * - VSS
     - ground
     -

The schematic is cells/zc_cinv_2/zc_cinv_2.cdl. Each inverter has the devices of sg13g2_inv_2,
two fingers of 0.74 um (nMOS) and 1.12 um (pMOS), as the table below gives. Every gate is 0.13 um
long.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 20 12 10

   * - Device
     - Kind
     - Gate
     - Between
     - Width (um)
     - Fingers
   * - MN0
     - sg13_lv_nmos
     - CIN_N
     - VSS and COUT
     - 1.48
     - 2
   * - MP0
     - sg13_lv_pmos
     - CIN_N
     - VDD and COUT
     - 2.24
     - 2
   * - MN1
     - sg13_lv_nmos
     - COUT
     - VSS and COUT_N
     - 1.48
     - 2
   * - MP1
     - sg13_lv_pmos
     - COUT
     - VDD and COUT_N
     - 2.24
     - 2

2 Testbench
-----------

benches/size_cinv.py writes one ngspice deck for each sizing and corner and runs it on the
characteriser's pool. Each deck holds two copies of the cell under test, both driven by a kit
sg13g2_inv_1 from one ramp of 100 ps, so that CIN_N rises at 1 ns and falls at 5 ns.

- In the chain copy, COUT_N drives four zc_fa20c_1 bits in series, each with A at 1 and B at 0,
  so every bit propagates. Every S carries 3 fF and the D pin of a real sg13g2_dfrbpq_1 (clock
  low, reset off), and every carry node, CIN_N included, carries 1 fF. The last COUT_N drives a
  zc_cinv_2 of the schematic's sizes, which stands for the next repeater or the end of the chain.
  COUT is open.
- In the COUT copy, COUT drives 5 fF and COUT_N is open.

The bits are the schematic cells/zc_fa20c_1/zc_fa20c_1.cdl device by device. Every device of
both cells gets the source and drain areas of the kit's schematic cells: 0.34 um of Activ beyond
the gate at an outer column and 0.38 um at a column that two fingers share, which reproduces the
values of sg13g2_inv_1 and sg13g2_inv_2. The kit's models are loaded with ``.lib cornerMOSlv.lib
mos_ss`` at 1.08 V, at 125 C (slow_1p08V_125C) and at -40 C (slow_1p08V_m40C). The time step is
at most 10 ps, and each run has one ngspice thread.

Each delay runs from the 50% crossing of its input to the 50% crossing of its output. The chain
delay runs from CIN_N to the fourth bit's COUT_N, the stage delay from CIN_N to the repeater's
own COUT_N in the chain, and the COUT delay from CIN_N to COUT in the COUT copy. The last COUT_N
and COUT must lie within 10% of their rails 10 ps before each edge and at the end of the run, and
a missing, repeated or non-numeric measure or an ngspice error line fails the run.

3 Sweep and choice
------------------

Seven sizings of two-finger inverters were simulated. Each holds the second inverter at or below
the schematic's 1.48/2.24 um and the total width at or below its 7.44 um. The delays at both
corners are given below, in ps.

.. list-table::
   :header-rows: 1
   :widths: 11 11 8 16 9 9 9 9 9 9

   * - First n/p (um)
     - Second n/p (um)
     - Total (um)
     - Corner
     - Chain rise
     - Chain fall
     - Stage rise
     - Stage fall
     - COUT rise
     - COUT fall
   * - 1.48/2.24
     - 1.48/2.24
     - 7.44
     - slow_1p08V_125C
     - 1016.4
     - 871.6
     - 103.2
     - 92.4
     - 55.3
     - 58.9
   * - 1.48/2.24
     - 1.48/2.24
     - 7.44
     - slow_1p08V_m40C
     - 1061.4
     - 864.7
     - 104.5
     - 92.3
     - 54.7
     - 60.1
   * - 0.74/1.12
     - 1.48/2.24
     - 5.58
     - slow_1p08V_125C
     - 1026.0
     - 885.5
     - 114.1
     - 106.8
     - 70.1
     - 71.0
   * - 0.74/1.12
     - 1.48/2.24
     - 5.58
     - slow_1p08V_m40C
     - 1069.3
     - 879.2
     - 113.3
     - 106.9
     - 68.4
     - 69.5
   * - 1.10/1.68
     - 1.48/2.24
     - 6.50
     - slow_1p08V_125C
     - 1018.8
     - 875.0
     - 105.8
     - 95.9
     - 59.0
     - 62.4
   * - 1.10/1.68
     - 1.48/2.24
     - 6.50
     - slow_1p08V_m40C
     - 1063.0
     - 868.0
     - 106.4
     - 95.6
     - 57.9
     - 62.4
   * - 1.10/2.24
     - 1.48/2.24
     - 7.06
     - slow_1p08V_125C
     - 1024.2
     - 868.6
     - 111.5
     - 89.3
     - 52.9
     - 67.2
   * - 1.10/2.24
     - 1.48/2.24
     - 7.06
     - slow_1p08V_m40C
     - 1068.8
     - 861.4
     - 112.4
     - 88.9
     - 52.0
     - 67.3
   * - 1.48/1.68
     - 1.48/2.24
     - 6.88
     - slow_1p08V_125C
     - 1011.7
     - 878.5
     - 98.2
     - 99.6
     - 62.1
     - 54.9
   * - 1.48/1.68
     - 1.48/2.24
     - 6.88
     - slow_1p08V_m40C
     - 1056.4
     - 871.7
     - 99.4
     - 99.4
     - 60.8
     - 56.0
   * - 1.48/2.24
     - 1.10/2.24
     - 7.06
     - slow_1p08V_125C
     - 1012.7
     - 935.3
     - 99.4
     - 104.3
     - 54.3
     - 57.5
   * - 1.48/2.24
     - 1.10/2.24
     - 7.06
     - slow_1p08V_m40C
     - 1057.8
     - 929.0
     - 101.1
     - 103.0
     - 53.8
     - 58.8
   * - 1.48/2.24
     - 1.48/1.68
     - 6.88
     - slow_1p08V_125C
     - 1082.1
     - 865.6
     - 116.9
     - 87.3
     - 53.5
     - 57.7
   * - 1.48/2.24
     - 1.48/1.68
     - 6.88
     - slow_1p08V_m40C
     - 1130.6
     - 859.0
     - 117.5
     - 87.4
     - 52.9
     - 59.1

A sizing replaces the schematic only if its total width is no larger, its worst chain delay over
both edges and corners is at least 5% below the schematic's, and its worst COUT delay is no
larger. No sizing qualifies, so the schematic's sizes are kept and the CDL is unchanged. The
schematic's worst chain delay is 1061.4 ps (rising, at -40 C), and the best of the others,
1.48/1.68 um ahead of 1.48/2.24 um, is 1056.4 ps, 0.5% faster, with a worst COUT delay of
62.1 ps against 60.1 ps.

The repeater's own stage is about 100 ps of the 1.06 ns, and the four pass-gate bits take the
rest, so the inverters' sizes move the worst chain delay by less than 1%. The exception is a
narrower second inverter, which slows the edge it drives up (pMOS of 1.68 um, 6.5% slower rising)
or down (nMOS of 1.10 um, 7.4% slower falling). The first inverter drives only COUT and the second
inverter's gates, and halving it (0.74/1.12 um) slows COUT by 11 ps into 5 fF, which would also
leave COUT below drive 2. The rising chain is slower at -40 C than at 125 C, as the design review
(row F2) found for the pass-gate chain.

4 Layout
--------

zc/pcells/cinv.py draws the cell in one diffusion strip a row. The nMOS row reads VSS, CIN_N,
COUT, CIN_N, VSS, COUT, COUT_N, COUT, VSS from left to right (source, gate, drain and so on), and
the pMOS row is the same with VDD, so the two inverters share the middle supply column. CIN_N
reaches the Metal2 tracks at 0.48 and 0.96 um on a Metal1 lane in the channel that crosses the
COUT drain column. COUT therefore leaves its drains on one lane below that lane and one above it,
joined at the second inverter's gate contact, and reaches the tracks at 0.96 and 1.44 um. COUT_N
reaches 1.92 um on its widened nMOS drain and 2.40 um on a stub in the channel. The cell widths
are compared below with kit cells of the same drive, read from the kit's LEF.

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 40

   * - Cell
     - Sites
     - Width (um)
     - Function
   * - zc_cinv_2
     - 6
     - 2.88
     - two inverters of drive 2, both outputs
   * - sg13g2_inv_2
     - 4
     - 1.92
     - one inverter of drive 2
   * - sg13g2_buf_2
     - 5
     - 2.40
     - inverter of 0.64/1.00 um, then one of drive 2

Four gates and five diffusion columns at the contacted pitch of 0.51 um take 2.34 um of Activ,
which does not fit in five sites with the Activ spacing to a neighbour, so the cell is one site
wider than sg13g2_buf_2. The PCell takes the four widths as parameters, in two fingers each, from
0.70/1.10 um to 1.48/2.24 um per inverter.

5 Against the kit
-----------------

The drawn cell was characterised by ``python3 -m zc.char zc_xnxo2_1 zc_cinv_2 zc_fa20c_1`` on its
extracted netlist. The table compares the arc from CIN_N to COUT with the same input edge of the
kit's inverter and buffer of drive 2, at an input transition of 0.0966 ns and 50.75 fF, a point
of zc_cinv_2's own load index. The kit's values are interpolated linearly between its 46.8 and
78 fF points.

.. list-table::
   :header-rows: 1
   :widths: 20 16 14 14 14 14

   * - Cell
     - Width
     - Rise typ (ps)
     - Fall typ (ps)
     - Rise slow (ps)
     - Fall slow (ps)
   * - zc_cinv_2
     - 6 sites, 2.88 um
     - 126.1
     - 111.5
     - 175.7
     - 157.7
   * - sg13g2_inv_2
     - 4 sites, 1.92 um
     - 132.4
     - 122.0
     - 179.6
     - 168.5
   * - sg13g2_buf_2
     - 5 sites, 2.40 um
     - 170.3
     - 164.6
     - 246.7
     - 239.0

zc_cinv_2 holds both the inverted and the restored carry in six sites, where an inverter and a
buffer of the kit take nine.

6 Reproduction
--------------

Every delay in section 3 comes from one run of the following command, which wrote its decks and
ngspice output under build/size_cinv/workerN/ and the figures to build/size_cinv/summary.json.

::

    python3 benches/size_cinv.py --workers 2

It ran 14 decks (7 sizings at 2 corners) in 49 s on 2 workers. It exits non-zero if the sweep
chooses a sizing other than the schematic's. The tests of its deck, log reader and choice run
with ``python3 -m pytest tests/test_size_cinv.py``.

7 Limits
--------

The figures are those of schematics with estimated diffusion and 1 fF on each carry node, and no
extracted wiring. The chain copy places zc_cinv_2 in front of four bits, as the 8-bit chain bench
of the zonal-carry architecture (section 8) does. In the map chosen in "Whole carry path"
(section 5.3), the repeaters inside the chain are of drive 4 and 8, and zc_cinv_2 ends the chain,
where COUT carries cout. The extracted chain bench (``signoff sim signoff/zc.toml carry_chain``)
times the cell as drawn in front of four zc_fa20c_1.
