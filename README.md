# zonal-carry

zonal-carry is a library of complemented-carry adder cells for the IHP SG13G2 process, built around
the 20-transistor hybrid full adder of "Design of Low Power and Process Control Hybrid Adder with
Complemented Carry Structure". The carry enters and leaves each bit inverted, so a ripple chain
needs no inverter between bits. The cells abut sg13g2_stdcell (3.78 um rows, 0.48 um CoreSite,
rails and pins on Metal1) and are proven in a 16-bit ripple-carry accumulator placed and routed by
OpenROAD.

## 1 Cells

The library is built in steps, and each cell passes every check before the next one is started.
The table lists the cells drawn so far.

| cell | function | transistors | width |
|---|---|---|---|
| zc_xnxo2_1 | X = A xor B and XN = A xnor B, the 10-T module with its inverter on B | 10 | 11 sites |
| zc_fa20c_1 | full adder with complemented carry: S and COUT_N from A, B and CIN_N | 24 | 18 sites |
| zc_cinv_2 | carry inverter and repeater: COUT = not CIN_N and COUT_N = CIN_N, drive 2, each output from a stage of its own | 6 (10 fingers) | 7 sites |

zc_fa20c_1 is the 20-transistor circuit of the paper with each series pair of the carry drawn as
two parallel stacks, at the sizes that the whole-path study chose.

Each cell lives in cells/CELL/ with its schematic (CELL.cdl, written apart from the layout), its
LEF abstract, its Verilog model with a specify block and its one-page datasheet (README.md). The
layout is a klayout.db PCell in zc/pcells/ (library ZC), drawn on the template of zc/template.py,
whose numbers are read from the kit. lib/ holds the Liberty of every cell at the kit's three
corners (typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C), characterised by zc/char with the
project's own ngspice runs on the netlist that `signoff extract` writes.

## 2 Set-up and use

Two commands do all the work on a fresh machine with the kit in $PDK_ROOT (default /opt/pdk):

    make          # builds every view of every drawn cell under build/
    make test     # rebuilds from source, runs the tests and the sign-off

`make` creates a Python 3.11 virtual environment in build/venv and a Python 3.12 one for
klayout-pex in build/kpex-venv, draws build/gds/CELL.gds, writes
build/lef/CELL.lef, extracts build/extracted/CELL.spice, characterises every cell into build/lib/
and build/verilog/ (`make lib`, on WORKERS=2 ngspice workers by default) and writes the datasheets
into build/datasheets/ (`make datasheets`). `make views` copies the rebuilt LEF, Verilog, Liberty
and datasheets over the committed ones after a deliberate change. CI runs .ci/run, which calls
`make test` and prints the time of every stage.

## 3 Sign-off

The project's sign-off is the command `signoff`, which must be installed on the machine (see
`signoff help`). It is configured in signoff/zc.toml, whose locked part is signoff/zc.limits.toml.
Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has
failures, each of them listed in signoff/pending with its reason, and that list also names every
cell, view, proof and fault of the specification that is not built yet. `signoff lock` compares
the pending list and the limits with their locked copies.

## 4 Tools and packages

The flow uses the tools of the machine: KLayout (klayout.db 0.30.12 from PyPI), ngspice with the
kit's OSDI models, Magic, Netgen, Icarus Verilog, Yosys and OpenSTA. Liberty is written through the
PyPI package liberty-parser, and every Liberty file is also read by yosys-abc beside the kit's file
of the same corner, as ORFS synthesis reads it (zc/abc_read.py, run by the tests). The paper's
delay matrices are simulated on netlists from klayout-pex (its 2.5D engine), which needs Python 3.12
and is pinned in kpex-requirements.txt. The whole-path study synthesises the kit-only accumulator
with OpenROAD-flow-scripts ($FLOW_HOME). Python packages are pinned in pyproject.toml and installed
by `make setup`.

## 5 Documents

The doc/ folder holds the project's own review table of the plan (design_review.rst), the
whole-path study of the accumulator's carry (carry_path.rst), the sizing of zc_xnxo2_1
(sizing_xnxo2.rst) and of zc_cinv_2 (sizing_cinv.rst), the paper's delay matrices of zc_fa20c_1
(delay_matrices.rst), the pass-node levels beside the kit's XOR and XNOR cells
(pass_node_levels.rst) and the cost of characterisation against the CI budget
(characterisation_time.rst).
