..  ===========================================================================
..  doc/sizing_cinv.rst  sizing sweep and layout of zc_cinv_2
..  ===========================================================================

zc_cinv_2 sizing
================

1 Design
--------

zc_cinv_2 is the carry inverter and repeater of the library. Each output has a stage of its own.
An inverter of drive 2 drives COUT from CIN_N. A small inner inverter drives the inner node CIN
from CIN_N, and a second inverter of drive 2 drives COUT_N from CIN. COUT is therefore the true
carry and COUT_N is CIN_N restored, and a load on one output does not load the stage that drives
the other. At the end of a chain COUT gives the accumulator's cout, a flip-flop D pin on a routed
net. Inside a chain COUT_N drives the CIN_N of the next bits, and COUT is left open. The ports are
the following.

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

The schematic is cells/zc_cinv_2/zc_cinv_2.cdl. Both output inverters have the devices of
sg13g2_inv_2 (two fingers of 0.74 um nMOS and 1.12 um pMOS), and the inner inverter has those of
sg13g2_inv_1 in one finger, the size chosen in section 3. The devices are listed below. Every gate
is 0.13 um long.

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
     - CIN_N
     - VSS and CIN
     - 0.74
     - 1
   * - MP1
     - sg13_lv_pmos
     - CIN_N
     - VDD and CIN
     - 1.12
     - 1
   * - MN2
     - sg13_lv_nmos
     - CIN
     - VSS and COUT_N
     - 1.48
     - 2
   * - MP2
     - sg13_lv_pmos
     - CIN
     - VDD and COUT_N
     - 2.24
     - 2

Neither output's load may move the other output's delay or transition by more than 5% or 2 ps,
whichever is larger, for any load from 1 fF up to the max_capacitance of 600 fF.

2 Testbench
-----------

benches/size_cinv.py writes one ngspice deck for each inner inverter and corner and runs it on the
characteriser's pool. Each deck holds seven copies of the cell under test. In four copies CIN_N is
driven by a kit sg13g2_inv_1 of its own, whose input is one ramp of 100 ps, and carries 1 fF. In
the other three a straight ramp of 100 ps drives CIN_N, as the characteriser and signoff's arcs
check drive an input. CIN_N rises at 1 ns and falls at 17 ns. The copies are the following.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 22 30

   * - Copy
     - CIN_N from
     - COUT
     - COUT_N
     - Figures
   * - chain
     - sg13g2_inv_1
     - 1 fF
     - the chain
     - chain and stage delay, COUT_N and CIN_N transitions
   * - chain_heavy
     - sg13g2_inv_1
     - 600 fF
     - the chain
     - stage delay, COUT_N and CIN_N transitions
   * - cout
     - sg13g2_inv_1
     - 5 fF
     - 1 fF
     - COUT delay and transition, CIN_N transition
   * - cout_heavy
     - sg13g2_inv_1
     - 5 fF
     - 600 fF
     - COUT delay and transition, CIN_N transition
   * - light
     - ramp
     - 1 fF
     - 1 fF
     - delays and transitions of both outputs
   * - cout_loaded
     - ramp
     - 600 fF
     - 1 fF
     - COUT_N delay and transition
   * - cout_n_loaded
     - ramp
     - 1 fF
     - 600 fF
     - COUT delay and transition

In the chain, COUT_N drives four zc_fa20c_1 bits in series, each with A at 1 and B at 0, so every
bit propagates. Every S carries 3 fF and the D pin of a real sg13g2_dfrbpq_1 (clock low, reset
off), and every carry node carries 1 fF. The last COUT_N drives a zc_cinv_2 of the schematic's
sizes, which stands for the next repeater or the end of the chain.

The bits are the schematic cells/zc_fa20c_1/zc_fa20c_1.cdl device by device. Every device of both
cells gets the source and drain areas of the kit's schematic cells: 0.34 um of Activ beyond the gate
at an outer column and 0.38 um at a column that two fingers share, which reproduces the values of
sg13g2_inv_1 and sg13g2_inv_2. The kit's models are loaded with ``.lib cornerMOSlv.lib mos_ss`` at
1.08 V, at 125 C (slow_1p08V_125C) and at -40 C (slow_1p08V_m40C). The time step is at most 10 ps,
and each run has one ngspice thread.

Each delay runs from the 50% crossing of CIN_N to the 50% crossing of the output, and each
transition from 20% to 80% of the supply. The chain delay ends at the fourth bit's COUT_N and the
stage delay at the repeater's own COUT_N. Every output and the chain's end must lie within 10% of
their rails 10 ps before each edge and at the end of the run, and a missing, repeated or
non-numeric measure or an ngspice error line fails the run.

The independence of section 1 is judged on the ramp copies. COUT_N's figures in cout_loaded are
compared with those in light, and COUT's figures in cout_n_loaded with those in light, for both
edges, and the bench fails when a shift passes its limit. The copies behind a kit inverter give the
same comparison at the chain's load and at 5 fF, and are reported without a limit, because there
the other output's load also changes CIN_N's edge (section 7).

With ``--extracted`` the bench runs the three ramp copies on build/extracted/zc_cinv_2.spice
instead, at typ_1p20V_25C and at both slow corners, with ramps of 20 ps and 2.5 ns, and judges them
the same way.

3 Sweep and choice
------------------

Six inner inverters were simulated with both output inverters at drive 2. The four smallest fit one
finger of the cell's rows, whose output fingers are 0.74 um (nMOS) and 1.12 um (pMOS) tall. The
delays are given below in ps, with the gate width that CIN_N drives. The stage and chain delays are
those of the chain copy, and the COUT delays those of the cout copy.

.. list-table::
   :header-rows: 1
   :widths: 11 9 16 9 9 9 9 9 9

   * - Inner n/p (um)
     - CIN_N gates (um)
     - Corner
     - Chain rise
     - Chain fall
     - Stage rise
     - Stage fall
     - COUT rise
     - COUT fall
   * - 0.42/0.64
     - 4.78
     - slow_1p08V_125C
     - 1149.0
     - 986.2
     - 174.4
     - 163.7
     - 47.6
     - 52.1
   * - 0.42/0.64
     - 4.78
     - slow_1p08V_m40C
     - 1187.8
     - 972.7
     - 175.5
     - 164.6
     - 48.6
     - 55.6
   * - 0.55/0.84
     - 5.11
     - slow_1p08V_125C
     - 1135.0
     - 969.8
     - 159.2
     - 147.2
     - 48.7
     - 53.5
   * - 0.55/0.84
     - 5.11
     - slow_1p08V_m40C
     - 1174.2
     - 955.4
     - 161.0
     - 147.6
     - 49.9
     - 57.2
   * - 0.64/1.00
     - 5.36
     - slow_1p08V_125C
     - 1128.9
     - 961.5
     - 152.7
     - 139.0
     - 49.6
     - 54.6
   * - 0.64/1.00
     - 5.36
     - slow_1p08V_m40C
     - 1168.3
     - 946.8
     - 154.7
     - 139.1
     - 50.9
     - 58.5
   * - 0.74/1.12
     - 5.58
     - slow_1p08V_125C
     - 1123.1
     - 957.6
     - 146.3
     - 134.9
     - 50.4
     - 55.6
   * - 0.74/1.12
     - 5.58
     - slow_1p08V_m40C
     - 1162.8
     - 942.7
     - 148.9
     - 135.1
     - 51.8
     - 59.7
   * - 0.90/1.36
     - 5.98
     - slow_1p08V_125C
     - 1117.1
     - 951.6
     - 140.0
     - 128.9
     - 51.8
     - 57.4
   * - 0.90/1.36
     - 5.98
     - slow_1p08V_m40C
     - 1157.5
     - 936.7
     - 143.2
     - 129.1
     - 53.5
     - 62.0
   * - 1.10/1.68
     - 6.50
     - slow_1p08V_125C
     - 1112.8
     - 946.7
     - 135.4
     - 124.0
     - 53.8
     - 59.9
   * - 1.10/1.68
     - 6.50
     - slow_1p08V_m40C
     - 1154.0
     - 932.1
     - 139.5
     - 124.5
     - 55.9
     - 65.1

Of the inner inverters that fit one finger of the row, the one with the least worst stage delay over
both edges and both corners is chosen, and a tie goes to the smaller. Every size that fits leaves
the cell at seven sites, so a larger one costs only CIN_N's load. The rule chooses 0.74/1.12 um,
the devices of sg13g2_inv_1, whose worst stage delay is 148.9 ps (rising, at -40 C) against
154.7 ps for 0.64/1.00 um. The two sizes beyond the row would take 5.7 and 9.4 ps off the stage and
need a second finger and a wider cell.

A larger inner inverter speeds the stage and slows CIN_N's edge from the kit inverter, which adds
up to 4.1 ps to COUT between the smallest and the chosen size. The rising chain is slower at -40 C
than at 125 C, as the design review (row F2) found for the pass-gate chain.

The figures that show the independence of the chosen cell are given below in ps, with the other
output at 1 fF and at 600 fF. On the schematic driven by a ramp, no figure moves by as much as
0.01 ps at either corner, and the same holds for every swept size.

.. list-table::
   :header-rows: 1
   :widths: 26 16 14 14 10 10

   * - Figure (other output's copies)
     - Corner
     - Other at 1 fF
     - Other at 600 fF
     - Shift
     - Limit
   * - COUT_N delay rise, ramp (light, cout_loaded)
     - slow_1p08V_125C
     - 86.6
     - 86.6
     - 0.0
     - 4.3
   * - COUT_N delay fall, ramp
     - slow_1p08V_125C
     - 94.1
     - 94.1
     - 0.0
     - 4.7
   * - COUT delay rise, ramp (light, cout_n_loaded)
     - slow_1p08V_125C
     - 36.2
     - 36.2
     - 0.0
     - 2.0
   * - COUT delay fall, ramp
     - slow_1p08V_125C
     - 34.9
     - 34.9
     - 0.0
     - 2.0
   * - COUT_N delay rise, ramp
     - slow_1p08V_m40C
     - 90.1
     - 90.1
     - 0.0
     - 4.5
   * - COUT_N delay fall, ramp
     - slow_1p08V_m40C
     - 99.3
     - 99.3
     - 0.0
     - 5.0
   * - COUT delay rise, ramp
     - slow_1p08V_m40C
     - 40.8
     - 40.8
     - 0.0
     - 2.0
   * - COUT delay fall, ramp
     - slow_1p08V_m40C
     - 39.9
     - 39.9
     - 0.0
     - 2.0
   * - stage rise, kit inverter (chain, chain_heavy)
     - slow_1p08V_125C
     - 146.3
     - 131.8
     - -14.5
     - shown
   * - stage fall, kit inverter
     - slow_1p08V_125C
     - 134.9
     - 124.7
     - -10.3
     - shown
   * - COUT delay rise, kit inverter (cout, cout_heavy)
     - slow_1p08V_125C
     - 50.4
     - 50.3
     - -0.1
     - shown
   * - COUT delay fall, kit inverter
     - slow_1p08V_125C
     - 55.6
     - 55.5
     - 0.0
     - shown
   * - stage rise, kit inverter
     - slow_1p08V_m40C
     - 148.9
     - 132.2
     - -16.6
     - shown
   * - stage fall, kit inverter
     - slow_1p08V_m40C
     - 135.1
     - 124.5
     - -10.6
     - shown
   * - COUT delay rise, kit inverter
     - slow_1p08V_m40C
     - 51.8
     - 51.7
     - -0.1
     - shown
   * - COUT delay fall, kit inverter
     - slow_1p08V_m40C
     - 59.7
     - 59.7
     - 0.0
     - shown

The transitions behave alike. Behind the kit inverter the COUT_N transition in the chain moves by
0.3 ps at most, while CIN_N's own rising transition falls from 72.6 to 57.7 ps at -40 C and from
87.1 to 63.3 ps at 125 C when COUT carries 600 fF.

The extracted cell (section 4) was run with ``--extracted``. The figure closest to its limit in each
run is given below, in ps.

.. list-table::
   :header-rows: 1
   :widths: 16 8 24 12 12 9 9

   * - Corner
     - Ramp
     - Figure
     - Other at 1 fF
     - Other at 600 fF
     - Shift
     - Limit
   * - typ_1p20V_25C
     - 20 ps
     - COUT_N delay fall
     - 47.0
     - 48.2
     - 1.3
     - 2.4
   * - typ_1p20V_25C
     - 2.5 ns
     - COUT_N delay fall
     - 238.1
     - 245.1
     - 7.0
     - 11.9
   * - slow_1p08V_125C
     - 20 ps
     - COUT_N delay rise
     - 64.6
     - 66.4
     - 1.8
     - 3.2
   * - slow_1p08V_125C
     - 2.5 ns
     - COUT_N delay fall
     - 349.6
     - 359.3
     - 9.7
     - 17.5
   * - slow_1p08V_m40C
     - 20 ps
     - COUT_N delay rise
     - 64.6
     - 66.3
     - 1.7
     - 3.2
   * - slow_1p08V_m40C
     - 2.5 ns
     - COUT_N transition rise
     - 70.9
     - 68.4
     - -2.4
     - 3.5

Every shift of the extracted cell stays within 69% of its limit. COUT moves by 0.1 ps at most in
every run. When COUT carries 600 fF, COUT_N's delay moves by up to 2.9% and its transition by up to
3.4%, through the coupling described in section 7.

4 Layout
--------

zc/pcells/cinv.py draws the cell in one diffusion strip a row. The nMOS row reads CIN, CIN_N, VSS,
CIN_N, COUT, CIN_N, VSS, CIN, COUT_N, CIN, VSS from left to right (drain or source, gate and so
on), and the pMOS row is the same with VDD. The inner inverter sits at the left edge with its drain
column outside, and the two output inverters share the middle supply column. The three CIN_N gates
are joined by a poly bar in the channel and contacted over the first supply column, under the CIN_N
pin. CIN must reach the COUT_N gates at the far end, past both output drains, so it runs over the
middle of the pMOS row to a gate contact right of the last gate. For that lane every pMOS drain has
a single contact at the channel and every supply column a single contact at its rail. COUT leaves
the channel to the CIN_N pin, from its nMOS drain along the pin lane over the top of the nMOS row,
up the channel over the middle supply column and back under its pMOS drain. Only Metal1 and the
layers below it are drawn. The pins are the following.

.. list-table::
   :header-rows: 1
   :widths: 12 40 20

   * - Pin
     - Metal1 shape
     - Metal2 tracks (um)
   * - CIN_N
     - lane in the channel, x = 0.68 to 1.69 um
     - 0.96, 1.44
   * - COUT
     - lane over the nMOS drains, x = 0.815 to 2.065 um
     - 0.96, 1.44, 1.92
   * - COUT_N
     - lane over the nMOS drain, x = 2.245 to 3.025 um
     - 2.40, 2.88

Five gates and six diffusion columns at the contacted pitch of 0.51 um take 2.85 um of Activ, which
fits seven sites with 0.27 and 0.24 um to the cell's edges. A diffusion break between the inner
inverter and the COUT_N inverter, which would put CIN beside its gates, costs one more pitch and
would need eight sites. The cell widths are compared below with kit cells of the same drive, read
from the kit's LEF.

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 40

   * - Cell
     - Sites
     - Width (um)
     - Function
   * - zc_cinv_2
     - 7
     - 3.36
     - both outputs of drive 2, each from a stage of its own
   * - sg13g2_inv_2
     - 4
     - 1.92
     - one inverter of drive 2
   * - sg13g2_buf_2
     - 5
     - 2.40
     - inverter of 0.64/1.00 um, then one of drive 2

The same two outputs from kit cells take an sg13g2_inv_2 and an sg13g2_buf_2, nine sites. The PCell
takes four widths, whose ranges are given below. Every finger keeps its rail-side edge, so a
narrower finger leaves more channel.

.. list-table::
   :header-rows: 1
   :widths: 12 34 10 22

   * - Parameter
     - Devices
     - Default (um)
     - Range (um)
   * - wn
     - output nMOS, two fingers
     - 1.48
     - 1.43 to 1.91
   * - wp
     - output pMOS, two fingers
     - 2.24
     - 2.06 to 2.48
   * - wn_inner
     - inner nMOS, one finger
     - 0.74
     - 0.30 to wn / 2
   * - wp_inner
     - inner pMOS, one finger
     - 1.12
     - 0.30 to wp / 2

The least output widths leave room for the lanes over the rows, and the greatest keep the nMOS pin
lanes clear of the CIN gate contact and the pMOS Activ inside the NWell. Widths must be multiples of
10 nm, because an odd nanometre centres a contact column off the grid. The ends of the ranges and
the four inner sizes that fit were drawn side by side once and run through the kit's KLayout decks
(ihp-sg13g2.drc, front and back end, and sg13g2_maximal.drc) with no error.

``signoff run signoff/zc.toml --only drc,abutment,lvs,pex,lef,original`` passed every item of
zc_cinv_2 and gave an area of 12.701 um2 and 2.80 fF of wiring.

5 Against the kit
-----------------

The drawn cell was characterised by ``python3 -m zc.char zc_xnxo2_1 zc_cinv_2 zc_fa20c_1 --workers
7`` on its extracted netlist. The table compares the arc from CIN_N to COUT with the same input
edge of the kit's inverter of drive 2, and the arc from CIN_N to COUT_N with its buffer of drive 2,
at an input transition of 0.0966 ns and 50.75 fF, a point of zc_cinv_2's own load index. Each
figure is the output's delay as the committed Liberty gives it, and the kit's values are
interpolated linearly between its 46.8 and 78 fF points.

.. list-table::
   :header-rows: 1
   :widths: 24 16 14 14 14 14

   * - Cell and output
     - Width
     - Rise typ (ps)
     - Fall typ (ps)
     - Rise slow (ps)
     - Fall slow (ps)
   * - zc_cinv_2, COUT
     - 7 sites, 3.36 um
     - 120.0
     - 106.6
     - 166.4
     - 149.7
   * - sg13g2_inv_2, Y
     - 4 sites, 1.92 um
     - 132.4
     - 122.0
     - 179.6
     - 168.5
   * - zc_cinv_2, COUT_N
     - 7 sites, 3.36 um
     - 151.3
     - 146.2
     - 218.8
     - 214.4
   * - sg13g2_buf_2, X
     - 5 sites, 2.40 um
     - 170.3
     - 164.6
     - 246.7
     - 239.0

zc_cinv_2 holds both the inverted and the restored carry in seven sites, where an inverter and a
buffer of the kit take nine.

6 Reproduction
--------------

Every figure of the sweep in section 3 comes from one run of the following command, in the
project's virtual environment, which wrote its decks and ngspice output under
build/size_cinv/workerN/ and the figures to build/size_cinv/summary.json.

::

    build/venv/bin/python benches/size_cinv.py --workers 3

It ran 12 decks (6 inner inverters at 2 corners) in 181 s on 3 workers. It exits non-zero if a
judged shift passes its limit or if the rule chooses an inner inverter other than the schematic's.
The figures of the extracted cell come from the following commands, the second of which ran 6 decks
in 5 s on 3 workers into build/size_cinv_extracted/.

::

    make gds lef extract
    build/venv/bin/python benches/size_cinv.py --extracted --workers 3

The tests of the decks, the log reader, the limit and the choice run with
``build/venv/bin/python -m pytest tests/test_size_cinv.py tests/test_cinv.py``.

7 Limits
--------

The sweep's figures are those of schematics with estimated diffusion and 1 fF on each carry node,
and no extracted wiring. The chain copy places zc_cinv_2 in front of four bits, as the 8-bit chain
bench of the zonal-carry architecture (section 8) does. In the map chosen in "Whole carry path"
(section 5.3), zc_cinv_2 ends the chain, where COUT carries cout.

Behind a real driver the outputs are not wholly apart. MN0 and MP0 draw a Miller charge from CIN_N
that depends on how fast COUT moves, so 600 fF on COUT sharpens CIN_N's edge and takes up to
16.6 ps (11%) off the stage to COUT_N behind an sg13g2_inv_1 (section 3). Liberty gives CIN_N one
capacitance and cannot express this, and a pass-gate chain driving CIN_N will see it as well. In
the chosen cell a load on COUT_N moves neither COUT nor CIN_N by more than 0.2 ps, because it
reaches CIN_N only through the inner inverter.

In the extracted cell, CIN's lane over the pMOS row runs one Metal1 space above COUT's lane at the
foot of that row, and the first COUT_N gate runs beside COUT's line up the channel. ``make extract``
gives 0.25 fF between COUT and CIN, so a slow COUT delays CIN's edge a little. The resulting shifts
stay within their limits (section 3).

The Elmore estimate of the chain bench (benches/carry_chain_elmore.py) models the redrawn cell,
with the inner inverter into CIN as its first stage. The repeater of the whole-path study
(benches/carry_path) is a pair of inverters in series, as the former cell was, and its figures were
not run again.
