* pass-node levels of zc_xnxo2_1 beside sg13g2_xor2_1 and sg13g2_xnor2_1
* =============================================================================
* benches/pass_levels.sp  settled output levels over every vector pair
* =============================================================================
* signoff supplies the models, the corner's vdd and temperature, and the
* extracted cells. benches/pass_levels.py reads the measures from run.log.

.param hold=2n ramp=100p

* -- Supply --------------------------------------------------------------------

vdd vdd 0 {vdd}

* -- Driver inputs -------------------------------------------------------------

* The kit inverters invert, so ina and inb are the complements of A and B.
* Windows of AB from 0: 00 01 00 10 00 11 01 10 11 10 01 11 00, one every hold.
* The walk enters every vector from every other one, double edges included.
vina ina 0 pwl(0 {vdd}
+ {3*hold}  {vdd} {3*hold+ramp}  0
+ {4*hold}  0     {4*hold+ramp}  {vdd}
+ {5*hold}  {vdd} {5*hold+ramp}  0
+ {6*hold}  0     {6*hold+ramp}  {vdd}
+ {7*hold}  {vdd} {7*hold+ramp}  0
+ {10*hold} 0     {10*hold+ramp} {vdd}
+ {11*hold} {vdd} {11*hold+ramp} 0
+ {12*hold} 0     {12*hold+ramp} {vdd})
vinb inb 0 pwl(0 {vdd}
+ {1*hold}  {vdd} {1*hold+ramp}  0
+ {2*hold}  0     {2*hold+ramp}  {vdd}
+ {5*hold}  {vdd} {5*hold+ramp}  0
+ {7*hold}  0     {7*hold+ramp}  {vdd}
+ {8*hold}  {vdd} {8*hold+ramp}  0
+ {9*hold}  0     {9*hold+ramp}  {vdd}
+ {10*hold} {vdd} {10*hold+ramp} 0
+ {12*hold} 0     {12*hold+ramp} {vdd})

* -- zc_xnxo2_1 ----------------------------------------------------------------

xxnxo2_da xnxo2_a ina vdd 0 sg13g2_inv_1
xxnxo2_db xnxo2_b inb vdd 0 sg13g2_inv_1
xxnxo2 xnxo2_a xnxo2_b xnxo2_x xnxo2_xn vdd 0 zc_xnxo2_1
xxnxo2_lx xnxo2_lx xnxo2_x vdd 0 sg13g2_inv_1
xxnxo2_lxn xnxo2_lxn xnxo2_xn vdd 0 sg13g2_inv_1
cxnxo2_x xnxo2_x 0 2f
cxnxo2_xn xnxo2_xn 0 2f

* -- sg13g2_xor2_1 -------------------------------------------------------------

xxor2_da xor2_a ina vdd 0 sg13g2_inv_1
xxor2_db xor2_b inb vdd 0 sg13g2_inv_1
xxor2 xor2_x xor2_a xor2_b vdd 0 sg13g2_xor2_1
xxor2_lx xor2_lx xor2_x vdd 0 sg13g2_inv_1
cxor2_x xor2_x 0 2f

* -- sg13g2_xnor2_1 ------------------------------------------------------------

xxnor2_da xnor2_a ina vdd 0 sg13g2_inv_1
xxnor2_db xnor2_b inb vdd 0 sg13g2_inv_1
xxnor2 xnor2_y xnor2_a xnor2_b vdd 0 sg13g2_xnor2_1
xxnor2_ly xnor2_ly xnor2_y vdd 0 sg13g2_inv_1
cxnor2_y xnor2_y 0 2f

.tran 10p {13*hold}

* -- Measures ------------------------------------------------------------------

* Every window is read 10 ps before its end, and every output also halfway
* through it, so the script can refuse a level that was still moving.

.meas tran xnxo2_a_end00     find v(xnxo2_a) at={1*hold-10p}
.meas tran xnxo2_b_end00     find v(xnxo2_b) at={1*hold-10p}
.meas tran xnxo2_x_end00     find v(xnxo2_x) at={1*hold-10p}
.meas tran xnxo2_xn_end00    find v(xnxo2_xn) at={1*hold-10p}
.meas tran xnxo2_x_mid00     find v(xnxo2_x) at={1*hold-hold/2}
.meas tran xnxo2_xn_mid00    find v(xnxo2_xn) at={1*hold-hold/2}
.meas tran xor2_a_end00      find v(xor2_a) at={1*hold-10p}
.meas tran xor2_b_end00      find v(xor2_b) at={1*hold-10p}
.meas tran xor2_x_end00      find v(xor2_x) at={1*hold-10p}
.meas tran xor2_x_mid00      find v(xor2_x) at={1*hold-hold/2}
.meas tran xnor2_a_end00     find v(xnor2_a) at={1*hold-10p}
.meas tran xnor2_b_end00     find v(xnor2_b) at={1*hold-10p}
.meas tran xnor2_y_end00     find v(xnor2_y) at={1*hold-10p}
.meas tran xnor2_y_mid00     find v(xnor2_y) at={1*hold-hold/2}

.meas tran xnxo2_a_end01     find v(xnxo2_a) at={2*hold-10p}
.meas tran xnxo2_b_end01     find v(xnxo2_b) at={2*hold-10p}
.meas tran xnxo2_x_end01     find v(xnxo2_x) at={2*hold-10p}
.meas tran xnxo2_xn_end01    find v(xnxo2_xn) at={2*hold-10p}
.meas tran xnxo2_x_mid01     find v(xnxo2_x) at={2*hold-hold/2}
.meas tran xnxo2_xn_mid01    find v(xnxo2_xn) at={2*hold-hold/2}
.meas tran xor2_a_end01      find v(xor2_a) at={2*hold-10p}
.meas tran xor2_b_end01      find v(xor2_b) at={2*hold-10p}
.meas tran xor2_x_end01      find v(xor2_x) at={2*hold-10p}
.meas tran xor2_x_mid01      find v(xor2_x) at={2*hold-hold/2}
.meas tran xnor2_a_end01     find v(xnor2_a) at={2*hold-10p}
.meas tran xnor2_b_end01     find v(xnor2_b) at={2*hold-10p}
.meas tran xnor2_y_end01     find v(xnor2_y) at={2*hold-10p}
.meas tran xnor2_y_mid01     find v(xnor2_y) at={2*hold-hold/2}

.meas tran xnxo2_a_end02     find v(xnxo2_a) at={3*hold-10p}
.meas tran xnxo2_b_end02     find v(xnxo2_b) at={3*hold-10p}
.meas tran xnxo2_x_end02     find v(xnxo2_x) at={3*hold-10p}
.meas tran xnxo2_xn_end02    find v(xnxo2_xn) at={3*hold-10p}
.meas tran xnxo2_x_mid02     find v(xnxo2_x) at={3*hold-hold/2}
.meas tran xnxo2_xn_mid02    find v(xnxo2_xn) at={3*hold-hold/2}
.meas tran xor2_a_end02      find v(xor2_a) at={3*hold-10p}
.meas tran xor2_b_end02      find v(xor2_b) at={3*hold-10p}
.meas tran xor2_x_end02      find v(xor2_x) at={3*hold-10p}
.meas tran xor2_x_mid02      find v(xor2_x) at={3*hold-hold/2}
.meas tran xnor2_a_end02     find v(xnor2_a) at={3*hold-10p}
.meas tran xnor2_b_end02     find v(xnor2_b) at={3*hold-10p}
.meas tran xnor2_y_end02     find v(xnor2_y) at={3*hold-10p}
.meas tran xnor2_y_mid02     find v(xnor2_y) at={3*hold-hold/2}

.meas tran xnxo2_a_end03     find v(xnxo2_a) at={4*hold-10p}
.meas tran xnxo2_b_end03     find v(xnxo2_b) at={4*hold-10p}
.meas tran xnxo2_x_end03     find v(xnxo2_x) at={4*hold-10p}
.meas tran xnxo2_xn_end03    find v(xnxo2_xn) at={4*hold-10p}
.meas tran xnxo2_x_mid03     find v(xnxo2_x) at={4*hold-hold/2}
.meas tran xnxo2_xn_mid03    find v(xnxo2_xn) at={4*hold-hold/2}
.meas tran xor2_a_end03      find v(xor2_a) at={4*hold-10p}
.meas tran xor2_b_end03      find v(xor2_b) at={4*hold-10p}
.meas tran xor2_x_end03      find v(xor2_x) at={4*hold-10p}
.meas tran xor2_x_mid03      find v(xor2_x) at={4*hold-hold/2}
.meas tran xnor2_a_end03     find v(xnor2_a) at={4*hold-10p}
.meas tran xnor2_b_end03     find v(xnor2_b) at={4*hold-10p}
.meas tran xnor2_y_end03     find v(xnor2_y) at={4*hold-10p}
.meas tran xnor2_y_mid03     find v(xnor2_y) at={4*hold-hold/2}

.meas tran xnxo2_a_end04     find v(xnxo2_a) at={5*hold-10p}
.meas tran xnxo2_b_end04     find v(xnxo2_b) at={5*hold-10p}
.meas tran xnxo2_x_end04     find v(xnxo2_x) at={5*hold-10p}
.meas tran xnxo2_xn_end04    find v(xnxo2_xn) at={5*hold-10p}
.meas tran xnxo2_x_mid04     find v(xnxo2_x) at={5*hold-hold/2}
.meas tran xnxo2_xn_mid04    find v(xnxo2_xn) at={5*hold-hold/2}
.meas tran xor2_a_end04      find v(xor2_a) at={5*hold-10p}
.meas tran xor2_b_end04      find v(xor2_b) at={5*hold-10p}
.meas tran xor2_x_end04      find v(xor2_x) at={5*hold-10p}
.meas tran xor2_x_mid04      find v(xor2_x) at={5*hold-hold/2}
.meas tran xnor2_a_end04     find v(xnor2_a) at={5*hold-10p}
.meas tran xnor2_b_end04     find v(xnor2_b) at={5*hold-10p}
.meas tran xnor2_y_end04     find v(xnor2_y) at={5*hold-10p}
.meas tran xnor2_y_mid04     find v(xnor2_y) at={5*hold-hold/2}

.meas tran xnxo2_a_end05     find v(xnxo2_a) at={6*hold-10p}
.meas tran xnxo2_b_end05     find v(xnxo2_b) at={6*hold-10p}
.meas tran xnxo2_x_end05     find v(xnxo2_x) at={6*hold-10p}
.meas tran xnxo2_xn_end05    find v(xnxo2_xn) at={6*hold-10p}
.meas tran xnxo2_x_mid05     find v(xnxo2_x) at={6*hold-hold/2}
.meas tran xnxo2_xn_mid05    find v(xnxo2_xn) at={6*hold-hold/2}
.meas tran xor2_a_end05      find v(xor2_a) at={6*hold-10p}
.meas tran xor2_b_end05      find v(xor2_b) at={6*hold-10p}
.meas tran xor2_x_end05      find v(xor2_x) at={6*hold-10p}
.meas tran xor2_x_mid05      find v(xor2_x) at={6*hold-hold/2}
.meas tran xnor2_a_end05     find v(xnor2_a) at={6*hold-10p}
.meas tran xnor2_b_end05     find v(xnor2_b) at={6*hold-10p}
.meas tran xnor2_y_end05     find v(xnor2_y) at={6*hold-10p}
.meas tran xnor2_y_mid05     find v(xnor2_y) at={6*hold-hold/2}

.meas tran xnxo2_a_end06     find v(xnxo2_a) at={7*hold-10p}
.meas tran xnxo2_b_end06     find v(xnxo2_b) at={7*hold-10p}
.meas tran xnxo2_x_end06     find v(xnxo2_x) at={7*hold-10p}
.meas tran xnxo2_xn_end06    find v(xnxo2_xn) at={7*hold-10p}
.meas tran xnxo2_x_mid06     find v(xnxo2_x) at={7*hold-hold/2}
.meas tran xnxo2_xn_mid06    find v(xnxo2_xn) at={7*hold-hold/2}
.meas tran xor2_a_end06      find v(xor2_a) at={7*hold-10p}
.meas tran xor2_b_end06      find v(xor2_b) at={7*hold-10p}
.meas tran xor2_x_end06      find v(xor2_x) at={7*hold-10p}
.meas tran xor2_x_mid06      find v(xor2_x) at={7*hold-hold/2}
.meas tran xnor2_a_end06     find v(xnor2_a) at={7*hold-10p}
.meas tran xnor2_b_end06     find v(xnor2_b) at={7*hold-10p}
.meas tran xnor2_y_end06     find v(xnor2_y) at={7*hold-10p}
.meas tran xnor2_y_mid06     find v(xnor2_y) at={7*hold-hold/2}

.meas tran xnxo2_a_end07     find v(xnxo2_a) at={8*hold-10p}
.meas tran xnxo2_b_end07     find v(xnxo2_b) at={8*hold-10p}
.meas tran xnxo2_x_end07     find v(xnxo2_x) at={8*hold-10p}
.meas tran xnxo2_xn_end07    find v(xnxo2_xn) at={8*hold-10p}
.meas tran xnxo2_x_mid07     find v(xnxo2_x) at={8*hold-hold/2}
.meas tran xnxo2_xn_mid07    find v(xnxo2_xn) at={8*hold-hold/2}
.meas tran xor2_a_end07      find v(xor2_a) at={8*hold-10p}
.meas tran xor2_b_end07      find v(xor2_b) at={8*hold-10p}
.meas tran xor2_x_end07      find v(xor2_x) at={8*hold-10p}
.meas tran xor2_x_mid07      find v(xor2_x) at={8*hold-hold/2}
.meas tran xnor2_a_end07     find v(xnor2_a) at={8*hold-10p}
.meas tran xnor2_b_end07     find v(xnor2_b) at={8*hold-10p}
.meas tran xnor2_y_end07     find v(xnor2_y) at={8*hold-10p}
.meas tran xnor2_y_mid07     find v(xnor2_y) at={8*hold-hold/2}

.meas tran xnxo2_a_end08     find v(xnxo2_a) at={9*hold-10p}
.meas tran xnxo2_b_end08     find v(xnxo2_b) at={9*hold-10p}
.meas tran xnxo2_x_end08     find v(xnxo2_x) at={9*hold-10p}
.meas tran xnxo2_xn_end08    find v(xnxo2_xn) at={9*hold-10p}
.meas tran xnxo2_x_mid08     find v(xnxo2_x) at={9*hold-hold/2}
.meas tran xnxo2_xn_mid08    find v(xnxo2_xn) at={9*hold-hold/2}
.meas tran xor2_a_end08      find v(xor2_a) at={9*hold-10p}
.meas tran xor2_b_end08      find v(xor2_b) at={9*hold-10p}
.meas tran xor2_x_end08      find v(xor2_x) at={9*hold-10p}
.meas tran xor2_x_mid08      find v(xor2_x) at={9*hold-hold/2}
.meas tran xnor2_a_end08     find v(xnor2_a) at={9*hold-10p}
.meas tran xnor2_b_end08     find v(xnor2_b) at={9*hold-10p}
.meas tran xnor2_y_end08     find v(xnor2_y) at={9*hold-10p}
.meas tran xnor2_y_mid08     find v(xnor2_y) at={9*hold-hold/2}

.meas tran xnxo2_a_end09     find v(xnxo2_a) at={10*hold-10p}
.meas tran xnxo2_b_end09     find v(xnxo2_b) at={10*hold-10p}
.meas tran xnxo2_x_end09     find v(xnxo2_x) at={10*hold-10p}
.meas tran xnxo2_xn_end09    find v(xnxo2_xn) at={10*hold-10p}
.meas tran xnxo2_x_mid09     find v(xnxo2_x) at={10*hold-hold/2}
.meas tran xnxo2_xn_mid09    find v(xnxo2_xn) at={10*hold-hold/2}
.meas tran xor2_a_end09      find v(xor2_a) at={10*hold-10p}
.meas tran xor2_b_end09      find v(xor2_b) at={10*hold-10p}
.meas tran xor2_x_end09      find v(xor2_x) at={10*hold-10p}
.meas tran xor2_x_mid09      find v(xor2_x) at={10*hold-hold/2}
.meas tran xnor2_a_end09     find v(xnor2_a) at={10*hold-10p}
.meas tran xnor2_b_end09     find v(xnor2_b) at={10*hold-10p}
.meas tran xnor2_y_end09     find v(xnor2_y) at={10*hold-10p}
.meas tran xnor2_y_mid09     find v(xnor2_y) at={10*hold-hold/2}

.meas tran xnxo2_a_end10     find v(xnxo2_a) at={11*hold-10p}
.meas tran xnxo2_b_end10     find v(xnxo2_b) at={11*hold-10p}
.meas tran xnxo2_x_end10     find v(xnxo2_x) at={11*hold-10p}
.meas tran xnxo2_xn_end10    find v(xnxo2_xn) at={11*hold-10p}
.meas tran xnxo2_x_mid10     find v(xnxo2_x) at={11*hold-hold/2}
.meas tran xnxo2_xn_mid10    find v(xnxo2_xn) at={11*hold-hold/2}
.meas tran xor2_a_end10      find v(xor2_a) at={11*hold-10p}
.meas tran xor2_b_end10      find v(xor2_b) at={11*hold-10p}
.meas tran xor2_x_end10      find v(xor2_x) at={11*hold-10p}
.meas tran xor2_x_mid10      find v(xor2_x) at={11*hold-hold/2}
.meas tran xnor2_a_end10     find v(xnor2_a) at={11*hold-10p}
.meas tran xnor2_b_end10     find v(xnor2_b) at={11*hold-10p}
.meas tran xnor2_y_end10     find v(xnor2_y) at={11*hold-10p}
.meas tran xnor2_y_mid10     find v(xnor2_y) at={11*hold-hold/2}

.meas tran xnxo2_a_end11     find v(xnxo2_a) at={12*hold-10p}
.meas tran xnxo2_b_end11     find v(xnxo2_b) at={12*hold-10p}
.meas tran xnxo2_x_end11     find v(xnxo2_x) at={12*hold-10p}
.meas tran xnxo2_xn_end11    find v(xnxo2_xn) at={12*hold-10p}
.meas tran xnxo2_x_mid11     find v(xnxo2_x) at={12*hold-hold/2}
.meas tran xnxo2_xn_mid11    find v(xnxo2_xn) at={12*hold-hold/2}
.meas tran xor2_a_end11      find v(xor2_a) at={12*hold-10p}
.meas tran xor2_b_end11      find v(xor2_b) at={12*hold-10p}
.meas tran xor2_x_end11      find v(xor2_x) at={12*hold-10p}
.meas tran xor2_x_mid11      find v(xor2_x) at={12*hold-hold/2}
.meas tran xnor2_a_end11     find v(xnor2_a) at={12*hold-10p}
.meas tran xnor2_b_end11     find v(xnor2_b) at={12*hold-10p}
.meas tran xnor2_y_end11     find v(xnor2_y) at={12*hold-10p}
.meas tran xnor2_y_mid11     find v(xnor2_y) at={12*hold-hold/2}

.meas tran xnxo2_a_end12     find v(xnxo2_a) at={13*hold-10p}
.meas tran xnxo2_b_end12     find v(xnxo2_b) at={13*hold-10p}
.meas tran xnxo2_x_end12     find v(xnxo2_x) at={13*hold-10p}
.meas tran xnxo2_xn_end12    find v(xnxo2_xn) at={13*hold-10p}
.meas tran xnxo2_x_mid12     find v(xnxo2_x) at={13*hold-hold/2}
.meas tran xnxo2_xn_mid12    find v(xnxo2_xn) at={13*hold-hold/2}
.meas tran xor2_a_end12      find v(xor2_a) at={13*hold-10p}
.meas tran xor2_b_end12      find v(xor2_b) at={13*hold-10p}
.meas tran xor2_x_end12      find v(xor2_x) at={13*hold-10p}
.meas tran xor2_x_mid12      find v(xor2_x) at={13*hold-hold/2}
.meas tran xnor2_a_end12     find v(xnor2_a) at={13*hold-10p}
.meas tran xnor2_b_end12     find v(xnor2_b) at={13*hold-10p}
.meas tran xnor2_y_end12     find v(xnor2_y) at={13*hold-10p}
.meas tran xnor2_y_mid12     find v(xnor2_y) at={13*hold-hold/2}

* One thread a run
.control
set num_threads=1
.endc

.end
