* pass-node levels of zc_fa20c_1
* =============================================================================
* benches/adder_levels.sp  settled adder levels over every vector pair
* =============================================================================
* signoff supplies the models, the corner's vdd and temperature, and the
* extracted cells. benches/pass_levels.py --bench adder_levels reads the
* measures from run.log.

.param hold=3n ramp=100p

* -- Supply --------------------------------------------------------------------

vdd vdd 0 {vdd}

* -- Driver inputs -------------------------------------------------------------

* The kit inverters invert, so ina, inb and incin are the complements of A, B
* and CIN_N. At slow_1p08V_125C, S still moves by 11 mV over the second half of
* a 2 ns window and by 1.2 mV over that of a 2.5 ns one, past the script's 1 mV,
* so each vector is held for 3 ns.
* Windows of A B CIN_N from 0, one every hold:
*   000 001 000 010 000 011 000 100 000 101 000 110
*   000 111 001 010 001 011 001 100 001 101 001 110
*   001 111 010 011 010 100 010 101 010 110 010 111
*   011 100 011 101 011 110 011 111 100 101 100 110
*   100 111 101 110 101 111 110 111 000
* The walk enters every vector from every other one, once each.
vina ina 0 pwl(0 {vdd}
+ {7*hold}  {vdd} {7*hold+ramp}  0
+ {8*hold}  0     {8*hold+ramp}  {vdd}
+ {9*hold}  {vdd} {9*hold+ramp}  0
+ {10*hold} 0     {10*hold+ramp} {vdd}
+ {11*hold} {vdd} {11*hold+ramp} 0
+ {12*hold} 0     {12*hold+ramp} {vdd}
+ {13*hold} {vdd} {13*hold+ramp} 0
+ {14*hold} 0     {14*hold+ramp} {vdd}
+ {19*hold} {vdd} {19*hold+ramp} 0
+ {20*hold} 0     {20*hold+ramp} {vdd}
+ {21*hold} {vdd} {21*hold+ramp} 0
+ {22*hold} 0     {22*hold+ramp} {vdd}
+ {23*hold} {vdd} {23*hold+ramp} 0
+ {24*hold} 0     {24*hold+ramp} {vdd}
+ {25*hold} {vdd} {25*hold+ramp} 0
+ {26*hold} 0     {26*hold+ramp} {vdd}
+ {29*hold} {vdd} {29*hold+ramp} 0
+ {30*hold} 0     {30*hold+ramp} {vdd}
+ {31*hold} {vdd} {31*hold+ramp} 0
+ {32*hold} 0     {32*hold+ramp} {vdd}
+ {33*hold} {vdd} {33*hold+ramp} 0
+ {34*hold} 0     {34*hold+ramp} {vdd}
+ {35*hold} {vdd} {35*hold+ramp} 0
+ {36*hold} 0     {36*hold+ramp} {vdd}
+ {37*hold} {vdd} {37*hold+ramp} 0
+ {38*hold} 0     {38*hold+ramp} {vdd}
+ {39*hold} {vdd} {39*hold+ramp} 0
+ {40*hold} 0     {40*hold+ramp} {vdd}
+ {41*hold} {vdd} {41*hold+ramp} 0
+ {42*hold} 0     {42*hold+ramp} {vdd}
+ {43*hold} {vdd} {43*hold+ramp} 0
+ {56*hold} 0     {56*hold+ramp} {vdd})
vinb inb 0 pwl(0 {vdd}
+ {3*hold}  {vdd} {3*hold+ramp}  0
+ {4*hold}  0     {4*hold+ramp}  {vdd}
+ {5*hold}  {vdd} {5*hold+ramp}  0
+ {6*hold}  0     {6*hold+ramp}  {vdd}
+ {11*hold} {vdd} {11*hold+ramp} 0
+ {12*hold} 0     {12*hold+ramp} {vdd}
+ {13*hold} {vdd} {13*hold+ramp} 0
+ {14*hold} 0     {14*hold+ramp} {vdd}
+ {15*hold} {vdd} {15*hold+ramp} 0
+ {16*hold} 0     {16*hold+ramp} {vdd}
+ {17*hold} {vdd} {17*hold+ramp} 0
+ {18*hold} 0     {18*hold+ramp} {vdd}
+ {23*hold} {vdd} {23*hold+ramp} 0
+ {24*hold} 0     {24*hold+ramp} {vdd}
+ {25*hold} {vdd} {25*hold+ramp} 0
+ {29*hold} 0     {29*hold+ramp} {vdd}
+ {30*hold} {vdd} {30*hold+ramp} 0
+ {31*hold} 0     {31*hold+ramp} {vdd}
+ {32*hold} {vdd} {32*hold+ramp} 0
+ {37*hold} 0     {37*hold+ramp} {vdd}
+ {38*hold} {vdd} {38*hold+ramp} 0
+ {39*hold} 0     {39*hold+ramp} {vdd}
+ {40*hold} {vdd} {40*hold+ramp} 0
+ {44*hold} 0     {44*hold+ramp} {vdd}
+ {47*hold} {vdd} {47*hold+ramp} 0
+ {48*hold} 0     {48*hold+ramp} {vdd}
+ {49*hold} {vdd} {49*hold+ramp} 0
+ {50*hold} 0     {50*hold+ramp} {vdd}
+ {51*hold} {vdd} {51*hold+ramp} 0
+ {52*hold} 0     {52*hold+ramp} {vdd}
+ {53*hold} {vdd} {53*hold+ramp} 0
+ {56*hold} 0     {56*hold+ramp} {vdd})
vincin incin 0 pwl(0 {vdd}
+ {1*hold}  {vdd} {1*hold+ramp}  0
+ {2*hold}  0     {2*hold+ramp}  {vdd}
+ {5*hold}  {vdd} {5*hold+ramp}  0
+ {6*hold}  0     {6*hold+ramp}  {vdd}
+ {9*hold}  {vdd} {9*hold+ramp}  0
+ {10*hold} 0     {10*hold+ramp} {vdd}
+ {13*hold} {vdd} {13*hold+ramp} 0
+ {15*hold} 0     {15*hold+ramp} {vdd}
+ {16*hold} {vdd} {16*hold+ramp} 0
+ {19*hold} 0     {19*hold+ramp} {vdd}
+ {20*hold} {vdd} {20*hold+ramp} 0
+ {23*hold} 0     {23*hold+ramp} {vdd}
+ {24*hold} {vdd} {24*hold+ramp} 0
+ {26*hold} 0     {26*hold+ramp} {vdd}
+ {27*hold} {vdd} {27*hold+ramp} 0
+ {28*hold} 0     {28*hold+ramp} {vdd}
+ {31*hold} {vdd} {31*hold+ramp} 0
+ {32*hold} 0     {32*hold+ramp} {vdd}
+ {35*hold} {vdd} {35*hold+ramp} 0
+ {37*hold} 0     {37*hold+ramp} {vdd}
+ {38*hold} {vdd} {38*hold+ramp} 0
+ {41*hold} 0     {41*hold+ramp} {vdd}
+ {42*hold} {vdd} {42*hold+ramp} 0
+ {44*hold} 0     {44*hold+ramp} {vdd}
+ {45*hold} {vdd} {45*hold+ramp} 0
+ {46*hold} 0     {46*hold+ramp} {vdd}
+ {49*hold} {vdd} {49*hold+ramp} 0
+ {51*hold} 0     {51*hold+ramp} {vdd}
+ {52*hold} {vdd} {52*hold+ramp} 0
+ {54*hold} 0     {54*hold+ramp} {vdd}
+ {55*hold} {vdd} {55*hold+ramp} 0
+ {56*hold} 0     {56*hold+ramp} {vdd})

* -- zc_fa20c_1 ----------------------------------------------------------------

xfa20c_da fa20c_a ina vdd 0 sg13g2_inv_1
xfa20c_db fa20c_b inb vdd 0 sg13g2_inv_1
xfa20c_dc fa20c_cin_n incin vdd 0 sg13g2_inv_1
xfa20c fa20c_a fa20c_b fa20c_cin_n fa20c_s fa20c_cout_n vdd 0 zc_fa20c_1
xfa20c_ls fa20c_ls fa20c_s vdd 0 sg13g2_inv_1
xfa20c_lcout_n fa20c_lcout_n fa20c_cout_n vdd 0 sg13g2_inv_1
cfa20c_s fa20c_s 0 3f
cfa20c_cout_n fa20c_cout_n 0 3f

* A longer step moves the microvolt lows by more than 1%: with 12.5 ps, XN
* at fast_1p32V_m40C reads 3.6% higher, so the step stays at 10 ps.
.tran 10p {57*hold}

* -- Measures ------------------------------------------------------------------

* Every window is read 10 ps before its end, and every node also halfway
* through it, so the script can refuse a level that was still moving. X and XN
* are the inner XOR and XNOR nodes, probed by their schematic names.

.meas tran fa20c_a_end00        find v(fa20c_a) at={1*hold-10p}
.meas tran fa20c_b_end00        find v(fa20c_b) at={1*hold-10p}
.meas tran fa20c_cin_n_end00    find v(fa20c_cin_n) at={1*hold-10p}
.meas tran fa20c_s_end00        find v(fa20c_s) at={1*hold-10p}
.meas tran fa20c_cout_n_end00   find v(fa20c_cout_n) at={1*hold-10p}
.meas tran fa20c_x_end00        find v(xfa20c.x) at={1*hold-10p}
.meas tran fa20c_xn_end00       find v(xfa20c.xn) at={1*hold-10p}
.meas tran fa20c_s_mid00        find v(fa20c_s) at={1*hold-hold/2}
.meas tran fa20c_cout_n_mid00   find v(fa20c_cout_n) at={1*hold-hold/2}
.meas tran fa20c_x_mid00        find v(xfa20c.x) at={1*hold-hold/2}
.meas tran fa20c_xn_mid00       find v(xfa20c.xn) at={1*hold-hold/2}

.meas tran fa20c_a_end01        find v(fa20c_a) at={2*hold-10p}
.meas tran fa20c_b_end01        find v(fa20c_b) at={2*hold-10p}
.meas tran fa20c_cin_n_end01    find v(fa20c_cin_n) at={2*hold-10p}
.meas tran fa20c_s_end01        find v(fa20c_s) at={2*hold-10p}
.meas tran fa20c_cout_n_end01   find v(fa20c_cout_n) at={2*hold-10p}
.meas tran fa20c_x_end01        find v(xfa20c.x) at={2*hold-10p}
.meas tran fa20c_xn_end01       find v(xfa20c.xn) at={2*hold-10p}
.meas tran fa20c_s_mid01        find v(fa20c_s) at={2*hold-hold/2}
.meas tran fa20c_cout_n_mid01   find v(fa20c_cout_n) at={2*hold-hold/2}
.meas tran fa20c_x_mid01        find v(xfa20c.x) at={2*hold-hold/2}
.meas tran fa20c_xn_mid01       find v(xfa20c.xn) at={2*hold-hold/2}

.meas tran fa20c_a_end02        find v(fa20c_a) at={3*hold-10p}
.meas tran fa20c_b_end02        find v(fa20c_b) at={3*hold-10p}
.meas tran fa20c_cin_n_end02    find v(fa20c_cin_n) at={3*hold-10p}
.meas tran fa20c_s_end02        find v(fa20c_s) at={3*hold-10p}
.meas tran fa20c_cout_n_end02   find v(fa20c_cout_n) at={3*hold-10p}
.meas tran fa20c_x_end02        find v(xfa20c.x) at={3*hold-10p}
.meas tran fa20c_xn_end02       find v(xfa20c.xn) at={3*hold-10p}
.meas tran fa20c_s_mid02        find v(fa20c_s) at={3*hold-hold/2}
.meas tran fa20c_cout_n_mid02   find v(fa20c_cout_n) at={3*hold-hold/2}
.meas tran fa20c_x_mid02        find v(xfa20c.x) at={3*hold-hold/2}
.meas tran fa20c_xn_mid02       find v(xfa20c.xn) at={3*hold-hold/2}

.meas tran fa20c_a_end03        find v(fa20c_a) at={4*hold-10p}
.meas tran fa20c_b_end03        find v(fa20c_b) at={4*hold-10p}
.meas tran fa20c_cin_n_end03    find v(fa20c_cin_n) at={4*hold-10p}
.meas tran fa20c_s_end03        find v(fa20c_s) at={4*hold-10p}
.meas tran fa20c_cout_n_end03   find v(fa20c_cout_n) at={4*hold-10p}
.meas tran fa20c_x_end03        find v(xfa20c.x) at={4*hold-10p}
.meas tran fa20c_xn_end03       find v(xfa20c.xn) at={4*hold-10p}
.meas tran fa20c_s_mid03        find v(fa20c_s) at={4*hold-hold/2}
.meas tran fa20c_cout_n_mid03   find v(fa20c_cout_n) at={4*hold-hold/2}
.meas tran fa20c_x_mid03        find v(xfa20c.x) at={4*hold-hold/2}
.meas tran fa20c_xn_mid03       find v(xfa20c.xn) at={4*hold-hold/2}

.meas tran fa20c_a_end04        find v(fa20c_a) at={5*hold-10p}
.meas tran fa20c_b_end04        find v(fa20c_b) at={5*hold-10p}
.meas tran fa20c_cin_n_end04    find v(fa20c_cin_n) at={5*hold-10p}
.meas tran fa20c_s_end04        find v(fa20c_s) at={5*hold-10p}
.meas tran fa20c_cout_n_end04   find v(fa20c_cout_n) at={5*hold-10p}
.meas tran fa20c_x_end04        find v(xfa20c.x) at={5*hold-10p}
.meas tran fa20c_xn_end04       find v(xfa20c.xn) at={5*hold-10p}
.meas tran fa20c_s_mid04        find v(fa20c_s) at={5*hold-hold/2}
.meas tran fa20c_cout_n_mid04   find v(fa20c_cout_n) at={5*hold-hold/2}
.meas tran fa20c_x_mid04        find v(xfa20c.x) at={5*hold-hold/2}
.meas tran fa20c_xn_mid04       find v(xfa20c.xn) at={5*hold-hold/2}

.meas tran fa20c_a_end05        find v(fa20c_a) at={6*hold-10p}
.meas tran fa20c_b_end05        find v(fa20c_b) at={6*hold-10p}
.meas tran fa20c_cin_n_end05    find v(fa20c_cin_n) at={6*hold-10p}
.meas tran fa20c_s_end05        find v(fa20c_s) at={6*hold-10p}
.meas tran fa20c_cout_n_end05   find v(fa20c_cout_n) at={6*hold-10p}
.meas tran fa20c_x_end05        find v(xfa20c.x) at={6*hold-10p}
.meas tran fa20c_xn_end05       find v(xfa20c.xn) at={6*hold-10p}
.meas tran fa20c_s_mid05        find v(fa20c_s) at={6*hold-hold/2}
.meas tran fa20c_cout_n_mid05   find v(fa20c_cout_n) at={6*hold-hold/2}
.meas tran fa20c_x_mid05        find v(xfa20c.x) at={6*hold-hold/2}
.meas tran fa20c_xn_mid05       find v(xfa20c.xn) at={6*hold-hold/2}

.meas tran fa20c_a_end06        find v(fa20c_a) at={7*hold-10p}
.meas tran fa20c_b_end06        find v(fa20c_b) at={7*hold-10p}
.meas tran fa20c_cin_n_end06    find v(fa20c_cin_n) at={7*hold-10p}
.meas tran fa20c_s_end06        find v(fa20c_s) at={7*hold-10p}
.meas tran fa20c_cout_n_end06   find v(fa20c_cout_n) at={7*hold-10p}
.meas tran fa20c_x_end06        find v(xfa20c.x) at={7*hold-10p}
.meas tran fa20c_xn_end06       find v(xfa20c.xn) at={7*hold-10p}
.meas tran fa20c_s_mid06        find v(fa20c_s) at={7*hold-hold/2}
.meas tran fa20c_cout_n_mid06   find v(fa20c_cout_n) at={7*hold-hold/2}
.meas tran fa20c_x_mid06        find v(xfa20c.x) at={7*hold-hold/2}
.meas tran fa20c_xn_mid06       find v(xfa20c.xn) at={7*hold-hold/2}

.meas tran fa20c_a_end07        find v(fa20c_a) at={8*hold-10p}
.meas tran fa20c_b_end07        find v(fa20c_b) at={8*hold-10p}
.meas tran fa20c_cin_n_end07    find v(fa20c_cin_n) at={8*hold-10p}
.meas tran fa20c_s_end07        find v(fa20c_s) at={8*hold-10p}
.meas tran fa20c_cout_n_end07   find v(fa20c_cout_n) at={8*hold-10p}
.meas tran fa20c_x_end07        find v(xfa20c.x) at={8*hold-10p}
.meas tran fa20c_xn_end07       find v(xfa20c.xn) at={8*hold-10p}
.meas tran fa20c_s_mid07        find v(fa20c_s) at={8*hold-hold/2}
.meas tran fa20c_cout_n_mid07   find v(fa20c_cout_n) at={8*hold-hold/2}
.meas tran fa20c_x_mid07        find v(xfa20c.x) at={8*hold-hold/2}
.meas tran fa20c_xn_mid07       find v(xfa20c.xn) at={8*hold-hold/2}

.meas tran fa20c_a_end08        find v(fa20c_a) at={9*hold-10p}
.meas tran fa20c_b_end08        find v(fa20c_b) at={9*hold-10p}
.meas tran fa20c_cin_n_end08    find v(fa20c_cin_n) at={9*hold-10p}
.meas tran fa20c_s_end08        find v(fa20c_s) at={9*hold-10p}
.meas tran fa20c_cout_n_end08   find v(fa20c_cout_n) at={9*hold-10p}
.meas tran fa20c_x_end08        find v(xfa20c.x) at={9*hold-10p}
.meas tran fa20c_xn_end08       find v(xfa20c.xn) at={9*hold-10p}
.meas tran fa20c_s_mid08        find v(fa20c_s) at={9*hold-hold/2}
.meas tran fa20c_cout_n_mid08   find v(fa20c_cout_n) at={9*hold-hold/2}
.meas tran fa20c_x_mid08        find v(xfa20c.x) at={9*hold-hold/2}
.meas tran fa20c_xn_mid08       find v(xfa20c.xn) at={9*hold-hold/2}

.meas tran fa20c_a_end09        find v(fa20c_a) at={10*hold-10p}
.meas tran fa20c_b_end09        find v(fa20c_b) at={10*hold-10p}
.meas tran fa20c_cin_n_end09    find v(fa20c_cin_n) at={10*hold-10p}
.meas tran fa20c_s_end09        find v(fa20c_s) at={10*hold-10p}
.meas tran fa20c_cout_n_end09   find v(fa20c_cout_n) at={10*hold-10p}
.meas tran fa20c_x_end09        find v(xfa20c.x) at={10*hold-10p}
.meas tran fa20c_xn_end09       find v(xfa20c.xn) at={10*hold-10p}
.meas tran fa20c_s_mid09        find v(fa20c_s) at={10*hold-hold/2}
.meas tran fa20c_cout_n_mid09   find v(fa20c_cout_n) at={10*hold-hold/2}
.meas tran fa20c_x_mid09        find v(xfa20c.x) at={10*hold-hold/2}
.meas tran fa20c_xn_mid09       find v(xfa20c.xn) at={10*hold-hold/2}

.meas tran fa20c_a_end10        find v(fa20c_a) at={11*hold-10p}
.meas tran fa20c_b_end10        find v(fa20c_b) at={11*hold-10p}
.meas tran fa20c_cin_n_end10    find v(fa20c_cin_n) at={11*hold-10p}
.meas tran fa20c_s_end10        find v(fa20c_s) at={11*hold-10p}
.meas tran fa20c_cout_n_end10   find v(fa20c_cout_n) at={11*hold-10p}
.meas tran fa20c_x_end10        find v(xfa20c.x) at={11*hold-10p}
.meas tran fa20c_xn_end10       find v(xfa20c.xn) at={11*hold-10p}
.meas tran fa20c_s_mid10        find v(fa20c_s) at={11*hold-hold/2}
.meas tran fa20c_cout_n_mid10   find v(fa20c_cout_n) at={11*hold-hold/2}
.meas tran fa20c_x_mid10        find v(xfa20c.x) at={11*hold-hold/2}
.meas tran fa20c_xn_mid10       find v(xfa20c.xn) at={11*hold-hold/2}

.meas tran fa20c_a_end11        find v(fa20c_a) at={12*hold-10p}
.meas tran fa20c_b_end11        find v(fa20c_b) at={12*hold-10p}
.meas tran fa20c_cin_n_end11    find v(fa20c_cin_n) at={12*hold-10p}
.meas tran fa20c_s_end11        find v(fa20c_s) at={12*hold-10p}
.meas tran fa20c_cout_n_end11   find v(fa20c_cout_n) at={12*hold-10p}
.meas tran fa20c_x_end11        find v(xfa20c.x) at={12*hold-10p}
.meas tran fa20c_xn_end11       find v(xfa20c.xn) at={12*hold-10p}
.meas tran fa20c_s_mid11        find v(fa20c_s) at={12*hold-hold/2}
.meas tran fa20c_cout_n_mid11   find v(fa20c_cout_n) at={12*hold-hold/2}
.meas tran fa20c_x_mid11        find v(xfa20c.x) at={12*hold-hold/2}
.meas tran fa20c_xn_mid11       find v(xfa20c.xn) at={12*hold-hold/2}

.meas tran fa20c_a_end12        find v(fa20c_a) at={13*hold-10p}
.meas tran fa20c_b_end12        find v(fa20c_b) at={13*hold-10p}
.meas tran fa20c_cin_n_end12    find v(fa20c_cin_n) at={13*hold-10p}
.meas tran fa20c_s_end12        find v(fa20c_s) at={13*hold-10p}
.meas tran fa20c_cout_n_end12   find v(fa20c_cout_n) at={13*hold-10p}
.meas tran fa20c_x_end12        find v(xfa20c.x) at={13*hold-10p}
.meas tran fa20c_xn_end12       find v(xfa20c.xn) at={13*hold-10p}
.meas tran fa20c_s_mid12        find v(fa20c_s) at={13*hold-hold/2}
.meas tran fa20c_cout_n_mid12   find v(fa20c_cout_n) at={13*hold-hold/2}
.meas tran fa20c_x_mid12        find v(xfa20c.x) at={13*hold-hold/2}
.meas tran fa20c_xn_mid12       find v(xfa20c.xn) at={13*hold-hold/2}

.meas tran fa20c_a_end13        find v(fa20c_a) at={14*hold-10p}
.meas tran fa20c_b_end13        find v(fa20c_b) at={14*hold-10p}
.meas tran fa20c_cin_n_end13    find v(fa20c_cin_n) at={14*hold-10p}
.meas tran fa20c_s_end13        find v(fa20c_s) at={14*hold-10p}
.meas tran fa20c_cout_n_end13   find v(fa20c_cout_n) at={14*hold-10p}
.meas tran fa20c_x_end13        find v(xfa20c.x) at={14*hold-10p}
.meas tran fa20c_xn_end13       find v(xfa20c.xn) at={14*hold-10p}
.meas tran fa20c_s_mid13        find v(fa20c_s) at={14*hold-hold/2}
.meas tran fa20c_cout_n_mid13   find v(fa20c_cout_n) at={14*hold-hold/2}
.meas tran fa20c_x_mid13        find v(xfa20c.x) at={14*hold-hold/2}
.meas tran fa20c_xn_mid13       find v(xfa20c.xn) at={14*hold-hold/2}

.meas tran fa20c_a_end14        find v(fa20c_a) at={15*hold-10p}
.meas tran fa20c_b_end14        find v(fa20c_b) at={15*hold-10p}
.meas tran fa20c_cin_n_end14    find v(fa20c_cin_n) at={15*hold-10p}
.meas tran fa20c_s_end14        find v(fa20c_s) at={15*hold-10p}
.meas tran fa20c_cout_n_end14   find v(fa20c_cout_n) at={15*hold-10p}
.meas tran fa20c_x_end14        find v(xfa20c.x) at={15*hold-10p}
.meas tran fa20c_xn_end14       find v(xfa20c.xn) at={15*hold-10p}
.meas tran fa20c_s_mid14        find v(fa20c_s) at={15*hold-hold/2}
.meas tran fa20c_cout_n_mid14   find v(fa20c_cout_n) at={15*hold-hold/2}
.meas tran fa20c_x_mid14        find v(xfa20c.x) at={15*hold-hold/2}
.meas tran fa20c_xn_mid14       find v(xfa20c.xn) at={15*hold-hold/2}

.meas tran fa20c_a_end15        find v(fa20c_a) at={16*hold-10p}
.meas tran fa20c_b_end15        find v(fa20c_b) at={16*hold-10p}
.meas tran fa20c_cin_n_end15    find v(fa20c_cin_n) at={16*hold-10p}
.meas tran fa20c_s_end15        find v(fa20c_s) at={16*hold-10p}
.meas tran fa20c_cout_n_end15   find v(fa20c_cout_n) at={16*hold-10p}
.meas tran fa20c_x_end15        find v(xfa20c.x) at={16*hold-10p}
.meas tran fa20c_xn_end15       find v(xfa20c.xn) at={16*hold-10p}
.meas tran fa20c_s_mid15        find v(fa20c_s) at={16*hold-hold/2}
.meas tran fa20c_cout_n_mid15   find v(fa20c_cout_n) at={16*hold-hold/2}
.meas tran fa20c_x_mid15        find v(xfa20c.x) at={16*hold-hold/2}
.meas tran fa20c_xn_mid15       find v(xfa20c.xn) at={16*hold-hold/2}

.meas tran fa20c_a_end16        find v(fa20c_a) at={17*hold-10p}
.meas tran fa20c_b_end16        find v(fa20c_b) at={17*hold-10p}
.meas tran fa20c_cin_n_end16    find v(fa20c_cin_n) at={17*hold-10p}
.meas tran fa20c_s_end16        find v(fa20c_s) at={17*hold-10p}
.meas tran fa20c_cout_n_end16   find v(fa20c_cout_n) at={17*hold-10p}
.meas tran fa20c_x_end16        find v(xfa20c.x) at={17*hold-10p}
.meas tran fa20c_xn_end16       find v(xfa20c.xn) at={17*hold-10p}
.meas tran fa20c_s_mid16        find v(fa20c_s) at={17*hold-hold/2}
.meas tran fa20c_cout_n_mid16   find v(fa20c_cout_n) at={17*hold-hold/2}
.meas tran fa20c_x_mid16        find v(xfa20c.x) at={17*hold-hold/2}
.meas tran fa20c_xn_mid16       find v(xfa20c.xn) at={17*hold-hold/2}

.meas tran fa20c_a_end17        find v(fa20c_a) at={18*hold-10p}
.meas tran fa20c_b_end17        find v(fa20c_b) at={18*hold-10p}
.meas tran fa20c_cin_n_end17    find v(fa20c_cin_n) at={18*hold-10p}
.meas tran fa20c_s_end17        find v(fa20c_s) at={18*hold-10p}
.meas tran fa20c_cout_n_end17   find v(fa20c_cout_n) at={18*hold-10p}
.meas tran fa20c_x_end17        find v(xfa20c.x) at={18*hold-10p}
.meas tran fa20c_xn_end17       find v(xfa20c.xn) at={18*hold-10p}
.meas tran fa20c_s_mid17        find v(fa20c_s) at={18*hold-hold/2}
.meas tran fa20c_cout_n_mid17   find v(fa20c_cout_n) at={18*hold-hold/2}
.meas tran fa20c_x_mid17        find v(xfa20c.x) at={18*hold-hold/2}
.meas tran fa20c_xn_mid17       find v(xfa20c.xn) at={18*hold-hold/2}

.meas tran fa20c_a_end18        find v(fa20c_a) at={19*hold-10p}
.meas tran fa20c_b_end18        find v(fa20c_b) at={19*hold-10p}
.meas tran fa20c_cin_n_end18    find v(fa20c_cin_n) at={19*hold-10p}
.meas tran fa20c_s_end18        find v(fa20c_s) at={19*hold-10p}
.meas tran fa20c_cout_n_end18   find v(fa20c_cout_n) at={19*hold-10p}
.meas tran fa20c_x_end18        find v(xfa20c.x) at={19*hold-10p}
.meas tran fa20c_xn_end18       find v(xfa20c.xn) at={19*hold-10p}
.meas tran fa20c_s_mid18        find v(fa20c_s) at={19*hold-hold/2}
.meas tran fa20c_cout_n_mid18   find v(fa20c_cout_n) at={19*hold-hold/2}
.meas tran fa20c_x_mid18        find v(xfa20c.x) at={19*hold-hold/2}
.meas tran fa20c_xn_mid18       find v(xfa20c.xn) at={19*hold-hold/2}

.meas tran fa20c_a_end19        find v(fa20c_a) at={20*hold-10p}
.meas tran fa20c_b_end19        find v(fa20c_b) at={20*hold-10p}
.meas tran fa20c_cin_n_end19    find v(fa20c_cin_n) at={20*hold-10p}
.meas tran fa20c_s_end19        find v(fa20c_s) at={20*hold-10p}
.meas tran fa20c_cout_n_end19   find v(fa20c_cout_n) at={20*hold-10p}
.meas tran fa20c_x_end19        find v(xfa20c.x) at={20*hold-10p}
.meas tran fa20c_xn_end19       find v(xfa20c.xn) at={20*hold-10p}
.meas tran fa20c_s_mid19        find v(fa20c_s) at={20*hold-hold/2}
.meas tran fa20c_cout_n_mid19   find v(fa20c_cout_n) at={20*hold-hold/2}
.meas tran fa20c_x_mid19        find v(xfa20c.x) at={20*hold-hold/2}
.meas tran fa20c_xn_mid19       find v(xfa20c.xn) at={20*hold-hold/2}

.meas tran fa20c_a_end20        find v(fa20c_a) at={21*hold-10p}
.meas tran fa20c_b_end20        find v(fa20c_b) at={21*hold-10p}
.meas tran fa20c_cin_n_end20    find v(fa20c_cin_n) at={21*hold-10p}
.meas tran fa20c_s_end20        find v(fa20c_s) at={21*hold-10p}
.meas tran fa20c_cout_n_end20   find v(fa20c_cout_n) at={21*hold-10p}
.meas tran fa20c_x_end20        find v(xfa20c.x) at={21*hold-10p}
.meas tran fa20c_xn_end20       find v(xfa20c.xn) at={21*hold-10p}
.meas tran fa20c_s_mid20        find v(fa20c_s) at={21*hold-hold/2}
.meas tran fa20c_cout_n_mid20   find v(fa20c_cout_n) at={21*hold-hold/2}
.meas tran fa20c_x_mid20        find v(xfa20c.x) at={21*hold-hold/2}
.meas tran fa20c_xn_mid20       find v(xfa20c.xn) at={21*hold-hold/2}

.meas tran fa20c_a_end21        find v(fa20c_a) at={22*hold-10p}
.meas tran fa20c_b_end21        find v(fa20c_b) at={22*hold-10p}
.meas tran fa20c_cin_n_end21    find v(fa20c_cin_n) at={22*hold-10p}
.meas tran fa20c_s_end21        find v(fa20c_s) at={22*hold-10p}
.meas tran fa20c_cout_n_end21   find v(fa20c_cout_n) at={22*hold-10p}
.meas tran fa20c_x_end21        find v(xfa20c.x) at={22*hold-10p}
.meas tran fa20c_xn_end21       find v(xfa20c.xn) at={22*hold-10p}
.meas tran fa20c_s_mid21        find v(fa20c_s) at={22*hold-hold/2}
.meas tran fa20c_cout_n_mid21   find v(fa20c_cout_n) at={22*hold-hold/2}
.meas tran fa20c_x_mid21        find v(xfa20c.x) at={22*hold-hold/2}
.meas tran fa20c_xn_mid21       find v(xfa20c.xn) at={22*hold-hold/2}

.meas tran fa20c_a_end22        find v(fa20c_a) at={23*hold-10p}
.meas tran fa20c_b_end22        find v(fa20c_b) at={23*hold-10p}
.meas tran fa20c_cin_n_end22    find v(fa20c_cin_n) at={23*hold-10p}
.meas tran fa20c_s_end22        find v(fa20c_s) at={23*hold-10p}
.meas tran fa20c_cout_n_end22   find v(fa20c_cout_n) at={23*hold-10p}
.meas tran fa20c_x_end22        find v(xfa20c.x) at={23*hold-10p}
.meas tran fa20c_xn_end22       find v(xfa20c.xn) at={23*hold-10p}
.meas tran fa20c_s_mid22        find v(fa20c_s) at={23*hold-hold/2}
.meas tran fa20c_cout_n_mid22   find v(fa20c_cout_n) at={23*hold-hold/2}
.meas tran fa20c_x_mid22        find v(xfa20c.x) at={23*hold-hold/2}
.meas tran fa20c_xn_mid22       find v(xfa20c.xn) at={23*hold-hold/2}

.meas tran fa20c_a_end23        find v(fa20c_a) at={24*hold-10p}
.meas tran fa20c_b_end23        find v(fa20c_b) at={24*hold-10p}
.meas tran fa20c_cin_n_end23    find v(fa20c_cin_n) at={24*hold-10p}
.meas tran fa20c_s_end23        find v(fa20c_s) at={24*hold-10p}
.meas tran fa20c_cout_n_end23   find v(fa20c_cout_n) at={24*hold-10p}
.meas tran fa20c_x_end23        find v(xfa20c.x) at={24*hold-10p}
.meas tran fa20c_xn_end23       find v(xfa20c.xn) at={24*hold-10p}
.meas tran fa20c_s_mid23        find v(fa20c_s) at={24*hold-hold/2}
.meas tran fa20c_cout_n_mid23   find v(fa20c_cout_n) at={24*hold-hold/2}
.meas tran fa20c_x_mid23        find v(xfa20c.x) at={24*hold-hold/2}
.meas tran fa20c_xn_mid23       find v(xfa20c.xn) at={24*hold-hold/2}

.meas tran fa20c_a_end24        find v(fa20c_a) at={25*hold-10p}
.meas tran fa20c_b_end24        find v(fa20c_b) at={25*hold-10p}
.meas tran fa20c_cin_n_end24    find v(fa20c_cin_n) at={25*hold-10p}
.meas tran fa20c_s_end24        find v(fa20c_s) at={25*hold-10p}
.meas tran fa20c_cout_n_end24   find v(fa20c_cout_n) at={25*hold-10p}
.meas tran fa20c_x_end24        find v(xfa20c.x) at={25*hold-10p}
.meas tran fa20c_xn_end24       find v(xfa20c.xn) at={25*hold-10p}
.meas tran fa20c_s_mid24        find v(fa20c_s) at={25*hold-hold/2}
.meas tran fa20c_cout_n_mid24   find v(fa20c_cout_n) at={25*hold-hold/2}
.meas tran fa20c_x_mid24        find v(xfa20c.x) at={25*hold-hold/2}
.meas tran fa20c_xn_mid24       find v(xfa20c.xn) at={25*hold-hold/2}

.meas tran fa20c_a_end25        find v(fa20c_a) at={26*hold-10p}
.meas tran fa20c_b_end25        find v(fa20c_b) at={26*hold-10p}
.meas tran fa20c_cin_n_end25    find v(fa20c_cin_n) at={26*hold-10p}
.meas tran fa20c_s_end25        find v(fa20c_s) at={26*hold-10p}
.meas tran fa20c_cout_n_end25   find v(fa20c_cout_n) at={26*hold-10p}
.meas tran fa20c_x_end25        find v(xfa20c.x) at={26*hold-10p}
.meas tran fa20c_xn_end25       find v(xfa20c.xn) at={26*hold-10p}
.meas tran fa20c_s_mid25        find v(fa20c_s) at={26*hold-hold/2}
.meas tran fa20c_cout_n_mid25   find v(fa20c_cout_n) at={26*hold-hold/2}
.meas tran fa20c_x_mid25        find v(xfa20c.x) at={26*hold-hold/2}
.meas tran fa20c_xn_mid25       find v(xfa20c.xn) at={26*hold-hold/2}

.meas tran fa20c_a_end26        find v(fa20c_a) at={27*hold-10p}
.meas tran fa20c_b_end26        find v(fa20c_b) at={27*hold-10p}
.meas tran fa20c_cin_n_end26    find v(fa20c_cin_n) at={27*hold-10p}
.meas tran fa20c_s_end26        find v(fa20c_s) at={27*hold-10p}
.meas tran fa20c_cout_n_end26   find v(fa20c_cout_n) at={27*hold-10p}
.meas tran fa20c_x_end26        find v(xfa20c.x) at={27*hold-10p}
.meas tran fa20c_xn_end26       find v(xfa20c.xn) at={27*hold-10p}
.meas tran fa20c_s_mid26        find v(fa20c_s) at={27*hold-hold/2}
.meas tran fa20c_cout_n_mid26   find v(fa20c_cout_n) at={27*hold-hold/2}
.meas tran fa20c_x_mid26        find v(xfa20c.x) at={27*hold-hold/2}
.meas tran fa20c_xn_mid26       find v(xfa20c.xn) at={27*hold-hold/2}

.meas tran fa20c_a_end27        find v(fa20c_a) at={28*hold-10p}
.meas tran fa20c_b_end27        find v(fa20c_b) at={28*hold-10p}
.meas tran fa20c_cin_n_end27    find v(fa20c_cin_n) at={28*hold-10p}
.meas tran fa20c_s_end27        find v(fa20c_s) at={28*hold-10p}
.meas tran fa20c_cout_n_end27   find v(fa20c_cout_n) at={28*hold-10p}
.meas tran fa20c_x_end27        find v(xfa20c.x) at={28*hold-10p}
.meas tran fa20c_xn_end27       find v(xfa20c.xn) at={28*hold-10p}
.meas tran fa20c_s_mid27        find v(fa20c_s) at={28*hold-hold/2}
.meas tran fa20c_cout_n_mid27   find v(fa20c_cout_n) at={28*hold-hold/2}
.meas tran fa20c_x_mid27        find v(xfa20c.x) at={28*hold-hold/2}
.meas tran fa20c_xn_mid27       find v(xfa20c.xn) at={28*hold-hold/2}

.meas tran fa20c_a_end28        find v(fa20c_a) at={29*hold-10p}
.meas tran fa20c_b_end28        find v(fa20c_b) at={29*hold-10p}
.meas tran fa20c_cin_n_end28    find v(fa20c_cin_n) at={29*hold-10p}
.meas tran fa20c_s_end28        find v(fa20c_s) at={29*hold-10p}
.meas tran fa20c_cout_n_end28   find v(fa20c_cout_n) at={29*hold-10p}
.meas tran fa20c_x_end28        find v(xfa20c.x) at={29*hold-10p}
.meas tran fa20c_xn_end28       find v(xfa20c.xn) at={29*hold-10p}
.meas tran fa20c_s_mid28        find v(fa20c_s) at={29*hold-hold/2}
.meas tran fa20c_cout_n_mid28   find v(fa20c_cout_n) at={29*hold-hold/2}
.meas tran fa20c_x_mid28        find v(xfa20c.x) at={29*hold-hold/2}
.meas tran fa20c_xn_mid28       find v(xfa20c.xn) at={29*hold-hold/2}

.meas tran fa20c_a_end29        find v(fa20c_a) at={30*hold-10p}
.meas tran fa20c_b_end29        find v(fa20c_b) at={30*hold-10p}
.meas tran fa20c_cin_n_end29    find v(fa20c_cin_n) at={30*hold-10p}
.meas tran fa20c_s_end29        find v(fa20c_s) at={30*hold-10p}
.meas tran fa20c_cout_n_end29   find v(fa20c_cout_n) at={30*hold-10p}
.meas tran fa20c_x_end29        find v(xfa20c.x) at={30*hold-10p}
.meas tran fa20c_xn_end29       find v(xfa20c.xn) at={30*hold-10p}
.meas tran fa20c_s_mid29        find v(fa20c_s) at={30*hold-hold/2}
.meas tran fa20c_cout_n_mid29   find v(fa20c_cout_n) at={30*hold-hold/2}
.meas tran fa20c_x_mid29        find v(xfa20c.x) at={30*hold-hold/2}
.meas tran fa20c_xn_mid29       find v(xfa20c.xn) at={30*hold-hold/2}

.meas tran fa20c_a_end30        find v(fa20c_a) at={31*hold-10p}
.meas tran fa20c_b_end30        find v(fa20c_b) at={31*hold-10p}
.meas tran fa20c_cin_n_end30    find v(fa20c_cin_n) at={31*hold-10p}
.meas tran fa20c_s_end30        find v(fa20c_s) at={31*hold-10p}
.meas tran fa20c_cout_n_end30   find v(fa20c_cout_n) at={31*hold-10p}
.meas tran fa20c_x_end30        find v(xfa20c.x) at={31*hold-10p}
.meas tran fa20c_xn_end30       find v(xfa20c.xn) at={31*hold-10p}
.meas tran fa20c_s_mid30        find v(fa20c_s) at={31*hold-hold/2}
.meas tran fa20c_cout_n_mid30   find v(fa20c_cout_n) at={31*hold-hold/2}
.meas tran fa20c_x_mid30        find v(xfa20c.x) at={31*hold-hold/2}
.meas tran fa20c_xn_mid30       find v(xfa20c.xn) at={31*hold-hold/2}

.meas tran fa20c_a_end31        find v(fa20c_a) at={32*hold-10p}
.meas tran fa20c_b_end31        find v(fa20c_b) at={32*hold-10p}
.meas tran fa20c_cin_n_end31    find v(fa20c_cin_n) at={32*hold-10p}
.meas tran fa20c_s_end31        find v(fa20c_s) at={32*hold-10p}
.meas tran fa20c_cout_n_end31   find v(fa20c_cout_n) at={32*hold-10p}
.meas tran fa20c_x_end31        find v(xfa20c.x) at={32*hold-10p}
.meas tran fa20c_xn_end31       find v(xfa20c.xn) at={32*hold-10p}
.meas tran fa20c_s_mid31        find v(fa20c_s) at={32*hold-hold/2}
.meas tran fa20c_cout_n_mid31   find v(fa20c_cout_n) at={32*hold-hold/2}
.meas tran fa20c_x_mid31        find v(xfa20c.x) at={32*hold-hold/2}
.meas tran fa20c_xn_mid31       find v(xfa20c.xn) at={32*hold-hold/2}

.meas tran fa20c_a_end32        find v(fa20c_a) at={33*hold-10p}
.meas tran fa20c_b_end32        find v(fa20c_b) at={33*hold-10p}
.meas tran fa20c_cin_n_end32    find v(fa20c_cin_n) at={33*hold-10p}
.meas tran fa20c_s_end32        find v(fa20c_s) at={33*hold-10p}
.meas tran fa20c_cout_n_end32   find v(fa20c_cout_n) at={33*hold-10p}
.meas tran fa20c_x_end32        find v(xfa20c.x) at={33*hold-10p}
.meas tran fa20c_xn_end32       find v(xfa20c.xn) at={33*hold-10p}
.meas tran fa20c_s_mid32        find v(fa20c_s) at={33*hold-hold/2}
.meas tran fa20c_cout_n_mid32   find v(fa20c_cout_n) at={33*hold-hold/2}
.meas tran fa20c_x_mid32        find v(xfa20c.x) at={33*hold-hold/2}
.meas tran fa20c_xn_mid32       find v(xfa20c.xn) at={33*hold-hold/2}

.meas tran fa20c_a_end33        find v(fa20c_a) at={34*hold-10p}
.meas tran fa20c_b_end33        find v(fa20c_b) at={34*hold-10p}
.meas tran fa20c_cin_n_end33    find v(fa20c_cin_n) at={34*hold-10p}
.meas tran fa20c_s_end33        find v(fa20c_s) at={34*hold-10p}
.meas tran fa20c_cout_n_end33   find v(fa20c_cout_n) at={34*hold-10p}
.meas tran fa20c_x_end33        find v(xfa20c.x) at={34*hold-10p}
.meas tran fa20c_xn_end33       find v(xfa20c.xn) at={34*hold-10p}
.meas tran fa20c_s_mid33        find v(fa20c_s) at={34*hold-hold/2}
.meas tran fa20c_cout_n_mid33   find v(fa20c_cout_n) at={34*hold-hold/2}
.meas tran fa20c_x_mid33        find v(xfa20c.x) at={34*hold-hold/2}
.meas tran fa20c_xn_mid33       find v(xfa20c.xn) at={34*hold-hold/2}

.meas tran fa20c_a_end34        find v(fa20c_a) at={35*hold-10p}
.meas tran fa20c_b_end34        find v(fa20c_b) at={35*hold-10p}
.meas tran fa20c_cin_n_end34    find v(fa20c_cin_n) at={35*hold-10p}
.meas tran fa20c_s_end34        find v(fa20c_s) at={35*hold-10p}
.meas tran fa20c_cout_n_end34   find v(fa20c_cout_n) at={35*hold-10p}
.meas tran fa20c_x_end34        find v(xfa20c.x) at={35*hold-10p}
.meas tran fa20c_xn_end34       find v(xfa20c.xn) at={35*hold-10p}
.meas tran fa20c_s_mid34        find v(fa20c_s) at={35*hold-hold/2}
.meas tran fa20c_cout_n_mid34   find v(fa20c_cout_n) at={35*hold-hold/2}
.meas tran fa20c_x_mid34        find v(xfa20c.x) at={35*hold-hold/2}
.meas tran fa20c_xn_mid34       find v(xfa20c.xn) at={35*hold-hold/2}

.meas tran fa20c_a_end35        find v(fa20c_a) at={36*hold-10p}
.meas tran fa20c_b_end35        find v(fa20c_b) at={36*hold-10p}
.meas tran fa20c_cin_n_end35    find v(fa20c_cin_n) at={36*hold-10p}
.meas tran fa20c_s_end35        find v(fa20c_s) at={36*hold-10p}
.meas tran fa20c_cout_n_end35   find v(fa20c_cout_n) at={36*hold-10p}
.meas tran fa20c_x_end35        find v(xfa20c.x) at={36*hold-10p}
.meas tran fa20c_xn_end35       find v(xfa20c.xn) at={36*hold-10p}
.meas tran fa20c_s_mid35        find v(fa20c_s) at={36*hold-hold/2}
.meas tran fa20c_cout_n_mid35   find v(fa20c_cout_n) at={36*hold-hold/2}
.meas tran fa20c_x_mid35        find v(xfa20c.x) at={36*hold-hold/2}
.meas tran fa20c_xn_mid35       find v(xfa20c.xn) at={36*hold-hold/2}

.meas tran fa20c_a_end36        find v(fa20c_a) at={37*hold-10p}
.meas tran fa20c_b_end36        find v(fa20c_b) at={37*hold-10p}
.meas tran fa20c_cin_n_end36    find v(fa20c_cin_n) at={37*hold-10p}
.meas tran fa20c_s_end36        find v(fa20c_s) at={37*hold-10p}
.meas tran fa20c_cout_n_end36   find v(fa20c_cout_n) at={37*hold-10p}
.meas tran fa20c_x_end36        find v(xfa20c.x) at={37*hold-10p}
.meas tran fa20c_xn_end36       find v(xfa20c.xn) at={37*hold-10p}
.meas tran fa20c_s_mid36        find v(fa20c_s) at={37*hold-hold/2}
.meas tran fa20c_cout_n_mid36   find v(fa20c_cout_n) at={37*hold-hold/2}
.meas tran fa20c_x_mid36        find v(xfa20c.x) at={37*hold-hold/2}
.meas tran fa20c_xn_mid36       find v(xfa20c.xn) at={37*hold-hold/2}

.meas tran fa20c_a_end37        find v(fa20c_a) at={38*hold-10p}
.meas tran fa20c_b_end37        find v(fa20c_b) at={38*hold-10p}
.meas tran fa20c_cin_n_end37    find v(fa20c_cin_n) at={38*hold-10p}
.meas tran fa20c_s_end37        find v(fa20c_s) at={38*hold-10p}
.meas tran fa20c_cout_n_end37   find v(fa20c_cout_n) at={38*hold-10p}
.meas tran fa20c_x_end37        find v(xfa20c.x) at={38*hold-10p}
.meas tran fa20c_xn_end37       find v(xfa20c.xn) at={38*hold-10p}
.meas tran fa20c_s_mid37        find v(fa20c_s) at={38*hold-hold/2}
.meas tran fa20c_cout_n_mid37   find v(fa20c_cout_n) at={38*hold-hold/2}
.meas tran fa20c_x_mid37        find v(xfa20c.x) at={38*hold-hold/2}
.meas tran fa20c_xn_mid37       find v(xfa20c.xn) at={38*hold-hold/2}

.meas tran fa20c_a_end38        find v(fa20c_a) at={39*hold-10p}
.meas tran fa20c_b_end38        find v(fa20c_b) at={39*hold-10p}
.meas tran fa20c_cin_n_end38    find v(fa20c_cin_n) at={39*hold-10p}
.meas tran fa20c_s_end38        find v(fa20c_s) at={39*hold-10p}
.meas tran fa20c_cout_n_end38   find v(fa20c_cout_n) at={39*hold-10p}
.meas tran fa20c_x_end38        find v(xfa20c.x) at={39*hold-10p}
.meas tran fa20c_xn_end38       find v(xfa20c.xn) at={39*hold-10p}
.meas tran fa20c_s_mid38        find v(fa20c_s) at={39*hold-hold/2}
.meas tran fa20c_cout_n_mid38   find v(fa20c_cout_n) at={39*hold-hold/2}
.meas tran fa20c_x_mid38        find v(xfa20c.x) at={39*hold-hold/2}
.meas tran fa20c_xn_mid38       find v(xfa20c.xn) at={39*hold-hold/2}

.meas tran fa20c_a_end39        find v(fa20c_a) at={40*hold-10p}
.meas tran fa20c_b_end39        find v(fa20c_b) at={40*hold-10p}
.meas tran fa20c_cin_n_end39    find v(fa20c_cin_n) at={40*hold-10p}
.meas tran fa20c_s_end39        find v(fa20c_s) at={40*hold-10p}
.meas tran fa20c_cout_n_end39   find v(fa20c_cout_n) at={40*hold-10p}
.meas tran fa20c_x_end39        find v(xfa20c.x) at={40*hold-10p}
.meas tran fa20c_xn_end39       find v(xfa20c.xn) at={40*hold-10p}
.meas tran fa20c_s_mid39        find v(fa20c_s) at={40*hold-hold/2}
.meas tran fa20c_cout_n_mid39   find v(fa20c_cout_n) at={40*hold-hold/2}
.meas tran fa20c_x_mid39        find v(xfa20c.x) at={40*hold-hold/2}
.meas tran fa20c_xn_mid39       find v(xfa20c.xn) at={40*hold-hold/2}

.meas tran fa20c_a_end40        find v(fa20c_a) at={41*hold-10p}
.meas tran fa20c_b_end40        find v(fa20c_b) at={41*hold-10p}
.meas tran fa20c_cin_n_end40    find v(fa20c_cin_n) at={41*hold-10p}
.meas tran fa20c_s_end40        find v(fa20c_s) at={41*hold-10p}
.meas tran fa20c_cout_n_end40   find v(fa20c_cout_n) at={41*hold-10p}
.meas tran fa20c_x_end40        find v(xfa20c.x) at={41*hold-10p}
.meas tran fa20c_xn_end40       find v(xfa20c.xn) at={41*hold-10p}
.meas tran fa20c_s_mid40        find v(fa20c_s) at={41*hold-hold/2}
.meas tran fa20c_cout_n_mid40   find v(fa20c_cout_n) at={41*hold-hold/2}
.meas tran fa20c_x_mid40        find v(xfa20c.x) at={41*hold-hold/2}
.meas tran fa20c_xn_mid40       find v(xfa20c.xn) at={41*hold-hold/2}

.meas tran fa20c_a_end41        find v(fa20c_a) at={42*hold-10p}
.meas tran fa20c_b_end41        find v(fa20c_b) at={42*hold-10p}
.meas tran fa20c_cin_n_end41    find v(fa20c_cin_n) at={42*hold-10p}
.meas tran fa20c_s_end41        find v(fa20c_s) at={42*hold-10p}
.meas tran fa20c_cout_n_end41   find v(fa20c_cout_n) at={42*hold-10p}
.meas tran fa20c_x_end41        find v(xfa20c.x) at={42*hold-10p}
.meas tran fa20c_xn_end41       find v(xfa20c.xn) at={42*hold-10p}
.meas tran fa20c_s_mid41        find v(fa20c_s) at={42*hold-hold/2}
.meas tran fa20c_cout_n_mid41   find v(fa20c_cout_n) at={42*hold-hold/2}
.meas tran fa20c_x_mid41        find v(xfa20c.x) at={42*hold-hold/2}
.meas tran fa20c_xn_mid41       find v(xfa20c.xn) at={42*hold-hold/2}

.meas tran fa20c_a_end42        find v(fa20c_a) at={43*hold-10p}
.meas tran fa20c_b_end42        find v(fa20c_b) at={43*hold-10p}
.meas tran fa20c_cin_n_end42    find v(fa20c_cin_n) at={43*hold-10p}
.meas tran fa20c_s_end42        find v(fa20c_s) at={43*hold-10p}
.meas tran fa20c_cout_n_end42   find v(fa20c_cout_n) at={43*hold-10p}
.meas tran fa20c_x_end42        find v(xfa20c.x) at={43*hold-10p}
.meas tran fa20c_xn_end42       find v(xfa20c.xn) at={43*hold-10p}
.meas tran fa20c_s_mid42        find v(fa20c_s) at={43*hold-hold/2}
.meas tran fa20c_cout_n_mid42   find v(fa20c_cout_n) at={43*hold-hold/2}
.meas tran fa20c_x_mid42        find v(xfa20c.x) at={43*hold-hold/2}
.meas tran fa20c_xn_mid42       find v(xfa20c.xn) at={43*hold-hold/2}

.meas tran fa20c_a_end43        find v(fa20c_a) at={44*hold-10p}
.meas tran fa20c_b_end43        find v(fa20c_b) at={44*hold-10p}
.meas tran fa20c_cin_n_end43    find v(fa20c_cin_n) at={44*hold-10p}
.meas tran fa20c_s_end43        find v(fa20c_s) at={44*hold-10p}
.meas tran fa20c_cout_n_end43   find v(fa20c_cout_n) at={44*hold-10p}
.meas tran fa20c_x_end43        find v(xfa20c.x) at={44*hold-10p}
.meas tran fa20c_xn_end43       find v(xfa20c.xn) at={44*hold-10p}
.meas tran fa20c_s_mid43        find v(fa20c_s) at={44*hold-hold/2}
.meas tran fa20c_cout_n_mid43   find v(fa20c_cout_n) at={44*hold-hold/2}
.meas tran fa20c_x_mid43        find v(xfa20c.x) at={44*hold-hold/2}
.meas tran fa20c_xn_mid43       find v(xfa20c.xn) at={44*hold-hold/2}

.meas tran fa20c_a_end44        find v(fa20c_a) at={45*hold-10p}
.meas tran fa20c_b_end44        find v(fa20c_b) at={45*hold-10p}
.meas tran fa20c_cin_n_end44    find v(fa20c_cin_n) at={45*hold-10p}
.meas tran fa20c_s_end44        find v(fa20c_s) at={45*hold-10p}
.meas tran fa20c_cout_n_end44   find v(fa20c_cout_n) at={45*hold-10p}
.meas tran fa20c_x_end44        find v(xfa20c.x) at={45*hold-10p}
.meas tran fa20c_xn_end44       find v(xfa20c.xn) at={45*hold-10p}
.meas tran fa20c_s_mid44        find v(fa20c_s) at={45*hold-hold/2}
.meas tran fa20c_cout_n_mid44   find v(fa20c_cout_n) at={45*hold-hold/2}
.meas tran fa20c_x_mid44        find v(xfa20c.x) at={45*hold-hold/2}
.meas tran fa20c_xn_mid44       find v(xfa20c.xn) at={45*hold-hold/2}

.meas tran fa20c_a_end45        find v(fa20c_a) at={46*hold-10p}
.meas tran fa20c_b_end45        find v(fa20c_b) at={46*hold-10p}
.meas tran fa20c_cin_n_end45    find v(fa20c_cin_n) at={46*hold-10p}
.meas tran fa20c_s_end45        find v(fa20c_s) at={46*hold-10p}
.meas tran fa20c_cout_n_end45   find v(fa20c_cout_n) at={46*hold-10p}
.meas tran fa20c_x_end45        find v(xfa20c.x) at={46*hold-10p}
.meas tran fa20c_xn_end45       find v(xfa20c.xn) at={46*hold-10p}
.meas tran fa20c_s_mid45        find v(fa20c_s) at={46*hold-hold/2}
.meas tran fa20c_cout_n_mid45   find v(fa20c_cout_n) at={46*hold-hold/2}
.meas tran fa20c_x_mid45        find v(xfa20c.x) at={46*hold-hold/2}
.meas tran fa20c_xn_mid45       find v(xfa20c.xn) at={46*hold-hold/2}

.meas tran fa20c_a_end46        find v(fa20c_a) at={47*hold-10p}
.meas tran fa20c_b_end46        find v(fa20c_b) at={47*hold-10p}
.meas tran fa20c_cin_n_end46    find v(fa20c_cin_n) at={47*hold-10p}
.meas tran fa20c_s_end46        find v(fa20c_s) at={47*hold-10p}
.meas tran fa20c_cout_n_end46   find v(fa20c_cout_n) at={47*hold-10p}
.meas tran fa20c_x_end46        find v(xfa20c.x) at={47*hold-10p}
.meas tran fa20c_xn_end46       find v(xfa20c.xn) at={47*hold-10p}
.meas tran fa20c_s_mid46        find v(fa20c_s) at={47*hold-hold/2}
.meas tran fa20c_cout_n_mid46   find v(fa20c_cout_n) at={47*hold-hold/2}
.meas tran fa20c_x_mid46        find v(xfa20c.x) at={47*hold-hold/2}
.meas tran fa20c_xn_mid46       find v(xfa20c.xn) at={47*hold-hold/2}

.meas tran fa20c_a_end47        find v(fa20c_a) at={48*hold-10p}
.meas tran fa20c_b_end47        find v(fa20c_b) at={48*hold-10p}
.meas tran fa20c_cin_n_end47    find v(fa20c_cin_n) at={48*hold-10p}
.meas tran fa20c_s_end47        find v(fa20c_s) at={48*hold-10p}
.meas tran fa20c_cout_n_end47   find v(fa20c_cout_n) at={48*hold-10p}
.meas tran fa20c_x_end47        find v(xfa20c.x) at={48*hold-10p}
.meas tran fa20c_xn_end47       find v(xfa20c.xn) at={48*hold-10p}
.meas tran fa20c_s_mid47        find v(fa20c_s) at={48*hold-hold/2}
.meas tran fa20c_cout_n_mid47   find v(fa20c_cout_n) at={48*hold-hold/2}
.meas tran fa20c_x_mid47        find v(xfa20c.x) at={48*hold-hold/2}
.meas tran fa20c_xn_mid47       find v(xfa20c.xn) at={48*hold-hold/2}

.meas tran fa20c_a_end48        find v(fa20c_a) at={49*hold-10p}
.meas tran fa20c_b_end48        find v(fa20c_b) at={49*hold-10p}
.meas tran fa20c_cin_n_end48    find v(fa20c_cin_n) at={49*hold-10p}
.meas tran fa20c_s_end48        find v(fa20c_s) at={49*hold-10p}
.meas tran fa20c_cout_n_end48   find v(fa20c_cout_n) at={49*hold-10p}
.meas tran fa20c_x_end48        find v(xfa20c.x) at={49*hold-10p}
.meas tran fa20c_xn_end48       find v(xfa20c.xn) at={49*hold-10p}
.meas tran fa20c_s_mid48        find v(fa20c_s) at={49*hold-hold/2}
.meas tran fa20c_cout_n_mid48   find v(fa20c_cout_n) at={49*hold-hold/2}
.meas tran fa20c_x_mid48        find v(xfa20c.x) at={49*hold-hold/2}
.meas tran fa20c_xn_mid48       find v(xfa20c.xn) at={49*hold-hold/2}

.meas tran fa20c_a_end49        find v(fa20c_a) at={50*hold-10p}
.meas tran fa20c_b_end49        find v(fa20c_b) at={50*hold-10p}
.meas tran fa20c_cin_n_end49    find v(fa20c_cin_n) at={50*hold-10p}
.meas tran fa20c_s_end49        find v(fa20c_s) at={50*hold-10p}
.meas tran fa20c_cout_n_end49   find v(fa20c_cout_n) at={50*hold-10p}
.meas tran fa20c_x_end49        find v(xfa20c.x) at={50*hold-10p}
.meas tran fa20c_xn_end49       find v(xfa20c.xn) at={50*hold-10p}
.meas tran fa20c_s_mid49        find v(fa20c_s) at={50*hold-hold/2}
.meas tran fa20c_cout_n_mid49   find v(fa20c_cout_n) at={50*hold-hold/2}
.meas tran fa20c_x_mid49        find v(xfa20c.x) at={50*hold-hold/2}
.meas tran fa20c_xn_mid49       find v(xfa20c.xn) at={50*hold-hold/2}

.meas tran fa20c_a_end50        find v(fa20c_a) at={51*hold-10p}
.meas tran fa20c_b_end50        find v(fa20c_b) at={51*hold-10p}
.meas tran fa20c_cin_n_end50    find v(fa20c_cin_n) at={51*hold-10p}
.meas tran fa20c_s_end50        find v(fa20c_s) at={51*hold-10p}
.meas tran fa20c_cout_n_end50   find v(fa20c_cout_n) at={51*hold-10p}
.meas tran fa20c_x_end50        find v(xfa20c.x) at={51*hold-10p}
.meas tran fa20c_xn_end50       find v(xfa20c.xn) at={51*hold-10p}
.meas tran fa20c_s_mid50        find v(fa20c_s) at={51*hold-hold/2}
.meas tran fa20c_cout_n_mid50   find v(fa20c_cout_n) at={51*hold-hold/2}
.meas tran fa20c_x_mid50        find v(xfa20c.x) at={51*hold-hold/2}
.meas tran fa20c_xn_mid50       find v(xfa20c.xn) at={51*hold-hold/2}

.meas tran fa20c_a_end51        find v(fa20c_a) at={52*hold-10p}
.meas tran fa20c_b_end51        find v(fa20c_b) at={52*hold-10p}
.meas tran fa20c_cin_n_end51    find v(fa20c_cin_n) at={52*hold-10p}
.meas tran fa20c_s_end51        find v(fa20c_s) at={52*hold-10p}
.meas tran fa20c_cout_n_end51   find v(fa20c_cout_n) at={52*hold-10p}
.meas tran fa20c_x_end51        find v(xfa20c.x) at={52*hold-10p}
.meas tran fa20c_xn_end51       find v(xfa20c.xn) at={52*hold-10p}
.meas tran fa20c_s_mid51        find v(fa20c_s) at={52*hold-hold/2}
.meas tran fa20c_cout_n_mid51   find v(fa20c_cout_n) at={52*hold-hold/2}
.meas tran fa20c_x_mid51        find v(xfa20c.x) at={52*hold-hold/2}
.meas tran fa20c_xn_mid51       find v(xfa20c.xn) at={52*hold-hold/2}

.meas tran fa20c_a_end52        find v(fa20c_a) at={53*hold-10p}
.meas tran fa20c_b_end52        find v(fa20c_b) at={53*hold-10p}
.meas tran fa20c_cin_n_end52    find v(fa20c_cin_n) at={53*hold-10p}
.meas tran fa20c_s_end52        find v(fa20c_s) at={53*hold-10p}
.meas tran fa20c_cout_n_end52   find v(fa20c_cout_n) at={53*hold-10p}
.meas tran fa20c_x_end52        find v(xfa20c.x) at={53*hold-10p}
.meas tran fa20c_xn_end52       find v(xfa20c.xn) at={53*hold-10p}
.meas tran fa20c_s_mid52        find v(fa20c_s) at={53*hold-hold/2}
.meas tran fa20c_cout_n_mid52   find v(fa20c_cout_n) at={53*hold-hold/2}
.meas tran fa20c_x_mid52        find v(xfa20c.x) at={53*hold-hold/2}
.meas tran fa20c_xn_mid52       find v(xfa20c.xn) at={53*hold-hold/2}

.meas tran fa20c_a_end53        find v(fa20c_a) at={54*hold-10p}
.meas tran fa20c_b_end53        find v(fa20c_b) at={54*hold-10p}
.meas tran fa20c_cin_n_end53    find v(fa20c_cin_n) at={54*hold-10p}
.meas tran fa20c_s_end53        find v(fa20c_s) at={54*hold-10p}
.meas tran fa20c_cout_n_end53   find v(fa20c_cout_n) at={54*hold-10p}
.meas tran fa20c_x_end53        find v(xfa20c.x) at={54*hold-10p}
.meas tran fa20c_xn_end53       find v(xfa20c.xn) at={54*hold-10p}
.meas tran fa20c_s_mid53        find v(fa20c_s) at={54*hold-hold/2}
.meas tran fa20c_cout_n_mid53   find v(fa20c_cout_n) at={54*hold-hold/2}
.meas tran fa20c_x_mid53        find v(xfa20c.x) at={54*hold-hold/2}
.meas tran fa20c_xn_mid53       find v(xfa20c.xn) at={54*hold-hold/2}

.meas tran fa20c_a_end54        find v(fa20c_a) at={55*hold-10p}
.meas tran fa20c_b_end54        find v(fa20c_b) at={55*hold-10p}
.meas tran fa20c_cin_n_end54    find v(fa20c_cin_n) at={55*hold-10p}
.meas tran fa20c_s_end54        find v(fa20c_s) at={55*hold-10p}
.meas tran fa20c_cout_n_end54   find v(fa20c_cout_n) at={55*hold-10p}
.meas tran fa20c_x_end54        find v(xfa20c.x) at={55*hold-10p}
.meas tran fa20c_xn_end54       find v(xfa20c.xn) at={55*hold-10p}
.meas tran fa20c_s_mid54        find v(fa20c_s) at={55*hold-hold/2}
.meas tran fa20c_cout_n_mid54   find v(fa20c_cout_n) at={55*hold-hold/2}
.meas tran fa20c_x_mid54        find v(xfa20c.x) at={55*hold-hold/2}
.meas tran fa20c_xn_mid54       find v(xfa20c.xn) at={55*hold-hold/2}

.meas tran fa20c_a_end55        find v(fa20c_a) at={56*hold-10p}
.meas tran fa20c_b_end55        find v(fa20c_b) at={56*hold-10p}
.meas tran fa20c_cin_n_end55    find v(fa20c_cin_n) at={56*hold-10p}
.meas tran fa20c_s_end55        find v(fa20c_s) at={56*hold-10p}
.meas tran fa20c_cout_n_end55   find v(fa20c_cout_n) at={56*hold-10p}
.meas tran fa20c_x_end55        find v(xfa20c.x) at={56*hold-10p}
.meas tran fa20c_xn_end55       find v(xfa20c.xn) at={56*hold-10p}
.meas tran fa20c_s_mid55        find v(fa20c_s) at={56*hold-hold/2}
.meas tran fa20c_cout_n_mid55   find v(fa20c_cout_n) at={56*hold-hold/2}
.meas tran fa20c_x_mid55        find v(xfa20c.x) at={56*hold-hold/2}
.meas tran fa20c_xn_mid55       find v(xfa20c.xn) at={56*hold-hold/2}

.meas tran fa20c_a_end56        find v(fa20c_a) at={57*hold-10p}
.meas tran fa20c_b_end56        find v(fa20c_b) at={57*hold-10p}
.meas tran fa20c_cin_n_end56    find v(fa20c_cin_n) at={57*hold-10p}
.meas tran fa20c_s_end56        find v(fa20c_s) at={57*hold-10p}
.meas tran fa20c_cout_n_end56   find v(fa20c_cout_n) at={57*hold-10p}
.meas tran fa20c_x_end56        find v(xfa20c.x) at={57*hold-10p}
.meas tran fa20c_xn_end56       find v(xfa20c.xn) at={57*hold-10p}
.meas tran fa20c_s_mid56        find v(fa20c_s) at={57*hold-hold/2}
.meas tran fa20c_cout_n_mid56   find v(fa20c_cout_n) at={57*hold-hold/2}
.meas tran fa20c_x_mid56        find v(xfa20c.x) at={57*hold-hold/2}
.meas tran fa20c_xn_mid56       find v(xfa20c.xn) at={57*hold-hold/2}

.control
set num_threads=1
.endc

.end
