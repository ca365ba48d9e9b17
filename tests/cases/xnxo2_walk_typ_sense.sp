* zc_xnxo2_1 sizing walk over every single-input edge
* xnxo2_walk_typ.sp with the sense of k0_e_3_x_last flipped, so the measure fails.
* =============================================================================
* benches/xnxo2_sizing.sp  edge walk testbench for zc_xnxo2_1 and kit XOR cells
* =============================================================================
* size_xnxo2.py fills the fields between at signs and writes one deck a run.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.param vdd=1.2 t0=1e-09 per=1e-09 ramp=1e-10

* Subcircuits under test
.subckt zc_xnxo2_1 A B X XN VDD VSS
XMN0 BN B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
XMP0 BN B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
XMN1 X A BN VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
XMP1 X A B VDD sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
XMN2 X BN A VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
XMP2 X B A VDD sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
XMN3 XN A B VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
XMP3 XN A BN VDD sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
XMN4 XN B A VSS sg13_lv_nmos m=1 w=400.00n l=130.00n ng=1
XMP4 XN BN A VDD sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
.ends

* Supply
vdd vdd 0 {vdd}

* Driver inputs
* The kit inverters invert, so ina and inb are the complements of A and B.
* Walk of AB: 00 01 11 10 00 10 11 01 00, one edge every per from t0.
vina ina 0 pwl(0 {vdd}
+ {t0+1*per} {vdd} {t0+1*per+ramp} 0
+ {t0+3*per} 0     {t0+3*per+ramp} {vdd}
+ {t0+4*per} {vdd} {t0+4*per+ramp} 0
+ {t0+6*per} 0     {t0+6*per+ramp} {vdd})
vinb inb 0 pwl(0 {vdd}
+ {t0+0*per} {vdd} {t0+0*per+ramp} 0
+ {t0+2*per} 0     {t0+2*per+ramp} {vdd}
+ {t0+5*per} {vdd} {t0+5*per+ramp} 0
+ {t0+7*per} 0     {t0+7*per+ramp} {vdd})

* Copies: drivers, cell and loads
xda_0 a_0 ina vdd 0 sg13g2_inv_1
xdb_0 b_0 inb vdd 0 sg13g2_inv_1
xcell_0 a_0 b_0 x_0 xn_0 vdd 0 zc_xnxo2_1
xload_0_x load_0_x x_0 vdd 0 sg13g2_inv_1
cwire_0_x x_0 0 2e-15
xload_0_xn load_0_xn xn_0 vdd 0 sg13g2_inv_1
cwire_0_xn xn_0 0 2e-15

.tran 1e-11 {t0+8*per}

* Measures
.meas tran k0_v_0_x find v(x_0) at=9.800000e-10
.meas tran k0_v_0_xn find v(xn_0) at=9.800000e-10
.meas tran k0_v_1_x find v(x_0) at=1.980000e-09
.meas tran k0_v_1_xn find v(xn_0) at=1.980000e-09
.meas tran k0_v_2_x find v(x_0) at=2.980000e-09
.meas tran k0_v_2_xn find v(xn_0) at=2.980000e-09
.meas tran k0_v_3_x find v(x_0) at=3.980000e-09
.meas tran k0_v_3_xn find v(xn_0) at=3.980000e-09
.meas tran k0_v_4_x find v(x_0) at=4.980000e-09
.meas tran k0_v_4_xn find v(xn_0) at=4.980000e-09
.meas tran k0_v_5_x find v(x_0) at=5.980000e-09
.meas tran k0_v_5_xn find v(xn_0) at=5.980000e-09
.meas tran k0_v_6_x find v(x_0) at=6.980000e-09
.meas tran k0_v_6_xn find v(xn_0) at=6.980000e-09
.meas tran k0_v_7_x find v(x_0) at=7.980000e-09
.meas tran k0_v_7_xn find v(xn_0) at=7.980000e-09
.meas tran k0_v_8_x find v(x_0) at=8.980000e-09
.meas tran k0_v_8_xn find v(xn_0) at=8.980000e-09
.meas tran k0_e_1_in when v(b_0)='vdd/2' rise=1 from=1.000000e-09 to=2.000000e-09
.meas tran k0_e_1_x_first when v(x_0)='vdd/2' cross=1 from=1.000000e-09 to=2.000000e-09
.meas tran k0_e_1_x_last when v(x_0)='vdd/2' rise=last from=1.000000e-09 to=2.000000e-09
.meas tran k0_e_1_x_t20 when v(x_0)='0.2*vdd' rise=last from=1.000000e-09 to=2.000000e-09
.meas tran k0_e_1_x_t80 when v(x_0)='0.8*vdd' rise=last from=1.000000e-09 to=2.000000e-09
.meas tran k0_e_1_xn_first when v(xn_0)='vdd/2' cross=1 from=1.000000e-09 to=2.000000e-09
.meas tran k0_e_1_xn_last when v(xn_0)='vdd/2' fall=last from=1.000000e-09 to=2.000000e-09
.meas tran k0_e_1_xn_t20 when v(xn_0)='0.2*vdd' fall=last from=1.000000e-09 to=2.000000e-09
.meas tran k0_e_1_xn_t80 when v(xn_0)='0.8*vdd' fall=last from=1.000000e-09 to=2.000000e-09
.meas tran k0_e_2_in when v(a_0)='vdd/2' rise=1 from=2.000000e-09 to=3.000000e-09
.meas tran k0_e_2_x_first when v(x_0)='vdd/2' cross=1 from=2.000000e-09 to=3.000000e-09
.meas tran k0_e_2_x_last when v(x_0)='vdd/2' fall=last from=2.000000e-09 to=3.000000e-09
.meas tran k0_e_2_x_t20 when v(x_0)='0.2*vdd' fall=last from=2.000000e-09 to=3.000000e-09
.meas tran k0_e_2_x_t80 when v(x_0)='0.8*vdd' fall=last from=2.000000e-09 to=3.000000e-09
.meas tran k0_e_2_xn_first when v(xn_0)='vdd/2' cross=1 from=2.000000e-09 to=3.000000e-09
.meas tran k0_e_2_xn_last when v(xn_0)='vdd/2' rise=last from=2.000000e-09 to=3.000000e-09
.meas tran k0_e_2_xn_t20 when v(xn_0)='0.2*vdd' rise=last from=2.000000e-09 to=3.000000e-09
.meas tran k0_e_2_xn_t80 when v(xn_0)='0.8*vdd' rise=last from=2.000000e-09 to=3.000000e-09
.meas tran k0_e_3_in when v(b_0)='vdd/2' fall=1 from=3.000000e-09 to=4.000000e-09
.meas tran k0_e_3_x_first when v(x_0)='vdd/2' cross=1 from=3.000000e-09 to=4.000000e-09
.meas tran k0_e_3_x_last when v(x_0)='vdd/2' fall=last from=3.000000e-09 to=4.000000e-09
.meas tran k0_e_3_x_t20 when v(x_0)='0.2*vdd' rise=last from=3.000000e-09 to=4.000000e-09
.meas tran k0_e_3_x_t80 when v(x_0)='0.8*vdd' rise=last from=3.000000e-09 to=4.000000e-09
.meas tran k0_e_3_xn_first when v(xn_0)='vdd/2' cross=1 from=3.000000e-09 to=4.000000e-09
.meas tran k0_e_3_xn_last when v(xn_0)='vdd/2' fall=last from=3.000000e-09 to=4.000000e-09
.meas tran k0_e_3_xn_t20 when v(xn_0)='0.2*vdd' fall=last from=3.000000e-09 to=4.000000e-09
.meas tran k0_e_3_xn_t80 when v(xn_0)='0.8*vdd' fall=last from=3.000000e-09 to=4.000000e-09
.meas tran k0_e_4_in when v(a_0)='vdd/2' fall=1 from=4.000000e-09 to=5.000000e-09
.meas tran k0_e_4_x_first when v(x_0)='vdd/2' cross=1 from=4.000000e-09 to=5.000000e-09
.meas tran k0_e_4_x_last when v(x_0)='vdd/2' fall=last from=4.000000e-09 to=5.000000e-09
.meas tran k0_e_4_x_t20 when v(x_0)='0.2*vdd' fall=last from=4.000000e-09 to=5.000000e-09
.meas tran k0_e_4_x_t80 when v(x_0)='0.8*vdd' fall=last from=4.000000e-09 to=5.000000e-09
.meas tran k0_e_4_xn_first when v(xn_0)='vdd/2' cross=1 from=4.000000e-09 to=5.000000e-09
.meas tran k0_e_4_xn_last when v(xn_0)='vdd/2' rise=last from=4.000000e-09 to=5.000000e-09
.meas tran k0_e_4_xn_t20 when v(xn_0)='0.2*vdd' rise=last from=4.000000e-09 to=5.000000e-09
.meas tran k0_e_4_xn_t80 when v(xn_0)='0.8*vdd' rise=last from=4.000000e-09 to=5.000000e-09
.meas tran k0_e_5_in when v(a_0)='vdd/2' rise=1 from=5.000000e-09 to=6.000000e-09
.meas tran k0_e_5_x_first when v(x_0)='vdd/2' cross=1 from=5.000000e-09 to=6.000000e-09
.meas tran k0_e_5_x_last when v(x_0)='vdd/2' rise=last from=5.000000e-09 to=6.000000e-09
.meas tran k0_e_5_x_t20 when v(x_0)='0.2*vdd' rise=last from=5.000000e-09 to=6.000000e-09
.meas tran k0_e_5_x_t80 when v(x_0)='0.8*vdd' rise=last from=5.000000e-09 to=6.000000e-09
.meas tran k0_e_5_xn_first when v(xn_0)='vdd/2' cross=1 from=5.000000e-09 to=6.000000e-09
.meas tran k0_e_5_xn_last when v(xn_0)='vdd/2' fall=last from=5.000000e-09 to=6.000000e-09
.meas tran k0_e_5_xn_t20 when v(xn_0)='0.2*vdd' fall=last from=5.000000e-09 to=6.000000e-09
.meas tran k0_e_5_xn_t80 when v(xn_0)='0.8*vdd' fall=last from=5.000000e-09 to=6.000000e-09
.meas tran k0_e_6_in when v(b_0)='vdd/2' rise=1 from=6.000000e-09 to=7.000000e-09
.meas tran k0_e_6_x_first when v(x_0)='vdd/2' cross=1 from=6.000000e-09 to=7.000000e-09
.meas tran k0_e_6_x_last when v(x_0)='vdd/2' fall=last from=6.000000e-09 to=7.000000e-09
.meas tran k0_e_6_x_t20 when v(x_0)='0.2*vdd' fall=last from=6.000000e-09 to=7.000000e-09
.meas tran k0_e_6_x_t80 when v(x_0)='0.8*vdd' fall=last from=6.000000e-09 to=7.000000e-09
.meas tran k0_e_6_xn_first when v(xn_0)='vdd/2' cross=1 from=6.000000e-09 to=7.000000e-09
.meas tran k0_e_6_xn_last when v(xn_0)='vdd/2' rise=last from=6.000000e-09 to=7.000000e-09
.meas tran k0_e_6_xn_t20 when v(xn_0)='0.2*vdd' rise=last from=6.000000e-09 to=7.000000e-09
.meas tran k0_e_6_xn_t80 when v(xn_0)='0.8*vdd' rise=last from=6.000000e-09 to=7.000000e-09
.meas tran k0_e_7_in when v(a_0)='vdd/2' fall=1 from=7.000000e-09 to=8.000000e-09
.meas tran k0_e_7_x_first when v(x_0)='vdd/2' cross=1 from=7.000000e-09 to=8.000000e-09
.meas tran k0_e_7_x_last when v(x_0)='vdd/2' rise=last from=7.000000e-09 to=8.000000e-09
.meas tran k0_e_7_x_t20 when v(x_0)='0.2*vdd' rise=last from=7.000000e-09 to=8.000000e-09
.meas tran k0_e_7_x_t80 when v(x_0)='0.8*vdd' rise=last from=7.000000e-09 to=8.000000e-09
.meas tran k0_e_7_xn_first when v(xn_0)='vdd/2' cross=1 from=7.000000e-09 to=8.000000e-09
.meas tran k0_e_7_xn_last when v(xn_0)='vdd/2' fall=last from=7.000000e-09 to=8.000000e-09
.meas tran k0_e_7_xn_t20 when v(xn_0)='0.2*vdd' fall=last from=7.000000e-09 to=8.000000e-09
.meas tran k0_e_7_xn_t80 when v(xn_0)='0.8*vdd' fall=last from=7.000000e-09 to=8.000000e-09
.meas tran k0_e_8_in when v(b_0)='vdd/2' fall=1 from=8.000000e-09 to=9.000000e-09
.meas tran k0_e_8_x_first when v(x_0)='vdd/2' cross=1 from=8.000000e-09 to=9.000000e-09
.meas tran k0_e_8_x_last when v(x_0)='vdd/2' fall=last from=8.000000e-09 to=9.000000e-09
.meas tran k0_e_8_x_t20 when v(x_0)='0.2*vdd' fall=last from=8.000000e-09 to=9.000000e-09
.meas tran k0_e_8_x_t80 when v(x_0)='0.8*vdd' fall=last from=8.000000e-09 to=9.000000e-09
.meas tran k0_e_8_xn_first when v(xn_0)='vdd/2' cross=1 from=8.000000e-09 to=9.000000e-09
.meas tran k0_e_8_xn_last when v(xn_0)='vdd/2' rise=last from=8.000000e-09 to=9.000000e-09
.meas tran k0_e_8_xn_t20 when v(xn_0)='0.2*vdd' rise=last from=8.000000e-09 to=9.000000e-09
.meas tran k0_e_8_xn_t80 when v(xn_0)='0.8*vdd' rise=last from=8.000000e-09 to=9.000000e-09

.control
set num_threads=1
.endc

.end
