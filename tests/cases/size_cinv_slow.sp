* zc_cinv_2 inner inverter 0.74/1.12, 7 copies, slow_1p08V_125C
* =============================================================================
* size_cinv_slow.sp  written by benches/size_cinv.py
* =============================================================================

.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125
.param vdd=1.08

.subckt cinv_swept CIN_N COUT COUT_N VDD VSS
XMN0 COUT CIN_N VSS VSS sg13_lv_nmos w=1.480u l=0.13u ng=2 ad=2.8120e-13 as=5.0320e-13 pd=2.2400e-06 ps=4.3200e-06 m=1
XMP0 COUT CIN_N VDD VDD sg13_lv_pmos w=2.240u l=0.13u ng=2 ad=4.2560e-13 as=7.6160e-13 pd=3.0000e-06 ps=5.8400e-06 m=1
XMN1 CIN CIN_N VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 m=1
XMP1 CIN CIN_N VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 m=1
XMN2 COUT_N CIN VSS VSS sg13_lv_nmos w=1.480u l=0.13u ng=2 ad=2.8120e-13 as=5.0320e-13 pd=2.2400e-06 ps=4.3200e-06 m=1
XMP2 COUT_N CIN VDD VDD sg13_lv_pmos w=2.240u l=0.13u ng=2 ad=4.2560e-13 as=7.6160e-13 pd=3.0000e-06 ps=5.8400e-06 m=1
.ends

.subckt cinv_load CIN_N COUT COUT_N VDD VSS
XMN0 COUT CIN_N VSS VSS sg13_lv_nmos w=1.480u l=0.13u ng=2 ad=2.8120e-13 as=5.0320e-13 pd=2.2400e-06 ps=4.3200e-06 m=1
XMP0 COUT CIN_N VDD VDD sg13_lv_pmos w=2.240u l=0.13u ng=2 ad=4.2560e-13 as=7.6160e-13 pd=3.0000e-06 ps=5.8400e-06 m=1
XMN1 CIN CIN_N VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 m=1
XMP1 CIN CIN_N VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 m=1
XMN2 COUT_N CIN VSS VSS sg13_lv_nmos w=1.480u l=0.13u ng=2 ad=2.8120e-13 as=5.0320e-13 pd=2.2400e-06 ps=4.3200e-06 m=1
XMP2 COUT_N CIN VDD VDD sg13_lv_pmos w=2.240u l=0.13u ng=2 ad=4.2560e-13 as=7.6160e-13 pd=3.0000e-06 ps=5.8400e-06 m=1
.ends

.subckt bit A B CIN_N S COUT_N VDD VSS
XMN0 BN B VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 m=1
XMP0 BN B VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 m=1
XMN1 X A BN VSS sg13_lv_nmos w=0.400u l=0.13u ng=1 ad=1.3600e-13 as=1.3600e-13 pd=1.4800e-06 ps=1.4800e-06 m=1
XMP1 X A B VDD sg13_lv_pmos w=0.620u l=0.13u ng=1 ad=2.1080e-13 as=2.1080e-13 pd=1.9200e-06 ps=1.9200e-06 m=1
XMN2 X BN A VSS sg13_lv_nmos w=0.400u l=0.13u ng=1 ad=1.3600e-13 as=1.3600e-13 pd=1.4800e-06 ps=1.4800e-06 m=1
XMP2 X B A VDD sg13_lv_pmos w=0.620u l=0.13u ng=1 ad=2.1080e-13 as=2.1080e-13 pd=1.9200e-06 ps=1.9200e-06 m=1
XMN3 XN A B VSS sg13_lv_nmos w=0.400u l=0.13u ng=1 ad=1.3600e-13 as=1.3600e-13 pd=1.4800e-06 ps=1.4800e-06 m=1
XMP3 XN A BN VDD sg13_lv_pmos w=0.620u l=0.13u ng=1 ad=2.1080e-13 as=2.1080e-13 pd=1.9200e-06 ps=1.9200e-06 m=1
XMN4 XN B A VSS sg13_lv_nmos w=0.400u l=0.13u ng=1 ad=1.3600e-13 as=1.3600e-13 pd=1.4800e-06 ps=1.4800e-06 m=1
XMP4 XN BN A VDD sg13_lv_pmos w=0.620u l=0.13u ng=1 ad=2.1080e-13 as=2.1080e-13 pd=1.9200e-06 ps=1.9200e-06 m=1
XMP5 S CIN_N XN VDD sg13_lv_pmos w=0.620u l=0.13u ng=1 ad=2.1080e-13 as=2.1080e-13 pd=1.9200e-06 ps=1.9200e-06 m=1
XMN5 S CIN_N X VSS sg13_lv_nmos w=0.400u l=0.13u ng=1 ad=1.3600e-13 as=1.3600e-13 pd=1.4800e-06 ps=1.4800e-06 m=1
XMN6 S X CIN_N VSS sg13_lv_nmos w=0.400u l=0.13u ng=1 ad=1.3600e-13 as=1.3600e-13 pd=1.4800e-06 ps=1.4800e-06 m=1
XMP6 S XN CIN_N VDD sg13_lv_pmos w=0.620u l=0.13u ng=1 ad=2.1080e-13 as=2.1080e-13 pd=1.9200e-06 ps=1.9200e-06 m=1
XMP7 CP1 A VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 m=1
XMP8 COUT_N B CP1 VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 m=1
XMP10 CP2 A VDD VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 m=1
XMP11 COUT_N B CP2 VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 m=1
XMN7 CN1 A VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 m=1
XMN8 COUT_N B CN1 VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 m=1
XMN10 CN2 A VSS VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 m=1
XMN11 COUT_N B CN2 VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 m=1
XMN9 COUT_N X CIN_N VSS sg13_lv_nmos w=0.740u l=0.13u ng=1 ad=2.5160e-13 as=2.5160e-13 pd=2.1600e-06 ps=2.1600e-06 m=1
XMP9 COUT_N XN CIN_N VDD sg13_lv_pmos w=1.120u l=0.13u ng=1 ad=3.8080e-13 as=3.8080e-13 pd=2.9200e-06 ps=2.9200e-06 m=1
.ends

vsupply vdd 0 {vdd}
vin in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 17n 0 17.1n {vdd})
vramp ramp 0 pwl(0 0 1n 0 1.1n {vdd} 17n {vdd} 17.1n 0)

* chain: CIN_N from a kit inverter, COUT 1 fF, COUT_N the chain
xdrive_chain cin_chain in vdd 0 sg13g2_inv_1
ccin_chain cin_chain 0 1.000e-15
xcinv_chain cin_chain cout_chain c0_chain vdd 0 cinv_swept
ccout_chain cout_chain 0 1.000e-15
cc0_chain c0_chain 0 1.000e-15
xbit1_chain vdd 0 c0_chain s1_chain c1_chain vdd 0 bit
cc1_chain c1_chain 0 1.000e-15
cs1_chain s1_chain 0 3.000e-15
xflop1_chain q1_chain 0 s1_chain vdd vdd 0 sg13g2_dfrbpq_1
xbit2_chain vdd 0 c1_chain s2_chain c2_chain vdd 0 bit
cc2_chain c2_chain 0 1.000e-15
cs2_chain s2_chain 0 3.000e-15
xflop2_chain q2_chain 0 s2_chain vdd vdd 0 sg13g2_dfrbpq_1
xbit3_chain vdd 0 c2_chain s3_chain c3_chain vdd 0 bit
cc3_chain c3_chain 0 1.000e-15
cs3_chain s3_chain 0 3.000e-15
xflop3_chain q3_chain 0 s3_chain vdd vdd 0 sg13g2_dfrbpq_1
xbit4_chain vdd 0 c3_chain s4_chain c4_chain vdd 0 bit
cc4_chain c4_chain 0 1.000e-15
cs4_chain s4_chain 0 3.000e-15
xflop4_chain q4_chain 0 s4_chain vdd vdd 0 sg13g2_dfrbpq_1
xnext_chain c4_chain next_chain next_n_chain vdd 0 cinv_load

* chain_heavy: CIN_N from a kit inverter, COUT 600 fF, COUT_N the chain
xdrive_chain_heavy cin_chain_heavy in vdd 0 sg13g2_inv_1
ccin_chain_heavy cin_chain_heavy 0 1.000e-15
xcinv_chain_heavy cin_chain_heavy cout_chain_heavy c0_chain_heavy vdd 0 cinv_swept
ccout_chain_heavy cout_chain_heavy 0 6.000e-13
cc0_chain_heavy c0_chain_heavy 0 1.000e-15
xbit1_chain_heavy vdd 0 c0_chain_heavy s1_chain_heavy c1_chain_heavy vdd 0 bit
cc1_chain_heavy c1_chain_heavy 0 1.000e-15
cs1_chain_heavy s1_chain_heavy 0 3.000e-15
xflop1_chain_heavy q1_chain_heavy 0 s1_chain_heavy vdd vdd 0 sg13g2_dfrbpq_1
xbit2_chain_heavy vdd 0 c1_chain_heavy s2_chain_heavy c2_chain_heavy vdd 0 bit
cc2_chain_heavy c2_chain_heavy 0 1.000e-15
cs2_chain_heavy s2_chain_heavy 0 3.000e-15
xflop2_chain_heavy q2_chain_heavy 0 s2_chain_heavy vdd vdd 0 sg13g2_dfrbpq_1
xbit3_chain_heavy vdd 0 c2_chain_heavy s3_chain_heavy c3_chain_heavy vdd 0 bit
cc3_chain_heavy c3_chain_heavy 0 1.000e-15
cs3_chain_heavy s3_chain_heavy 0 3.000e-15
xflop3_chain_heavy q3_chain_heavy 0 s3_chain_heavy vdd vdd 0 sg13g2_dfrbpq_1
xbit4_chain_heavy vdd 0 c3_chain_heavy s4_chain_heavy c4_chain_heavy vdd 0 bit
cc4_chain_heavy c4_chain_heavy 0 1.000e-15
cs4_chain_heavy s4_chain_heavy 0 3.000e-15
xflop4_chain_heavy q4_chain_heavy 0 s4_chain_heavy vdd vdd 0 sg13g2_dfrbpq_1
xnext_chain_heavy c4_chain_heavy next_chain_heavy next_n_chain_heavy vdd 0 cinv_load

* cout: CIN_N from a kit inverter, COUT 5 fF, COUT_N 1 fF
xdrive_cout cin_cout in vdd 0 sg13g2_inv_1
ccin_cout cin_cout 0 1.000e-15
xcinv_cout cin_cout cout_cout c0_cout vdd 0 cinv_swept
ccout_cout cout_cout 0 5.000e-15
ccout_n_cout c0_cout 0 1.000e-15

* cout_heavy: CIN_N from a kit inverter, COUT 5 fF, COUT_N 600 fF
xdrive_cout_heavy cin_cout_heavy in vdd 0 sg13g2_inv_1
ccin_cout_heavy cin_cout_heavy 0 1.000e-15
xcinv_cout_heavy cin_cout_heavy cout_cout_heavy c0_cout_heavy vdd 0 cinv_swept
ccout_cout_heavy cout_cout_heavy 0 5.000e-15
ccout_n_cout_heavy c0_cout_heavy 0 6.000e-13

* light: CIN_N from the ramp, COUT 1 fF, COUT_N 1 fF
xcinv_light ramp cout_light c0_light vdd 0 cinv_swept
ccout_light cout_light 0 1.000e-15
ccout_n_light c0_light 0 1.000e-15

* cout_loaded: CIN_N from the ramp, COUT 600 fF, COUT_N 1 fF
xcinv_cout_loaded ramp cout_cout_loaded c0_cout_loaded vdd 0 cinv_swept
ccout_cout_loaded cout_cout_loaded 0 6.000e-13
ccout_n_cout_loaded c0_cout_loaded 0 1.000e-15

* cout_n_loaded: CIN_N from the ramp, COUT 1 fF, COUT_N 600 fF
xcinv_cout_n_loaded ramp cout_cout_n_loaded c0_cout_n_loaded vdd 0 cinv_swept
ccout_cout_n_loaded cout_cout_n_loaded 0 1.000e-15
ccout_n_cout_n_loaded c0_cout_n_loaded 0 6.000e-13

.tran 0.01n 33n 0 0.01n

.meas tran sc_delay_chain_chain_rise trig v(cin_chain) val='vdd/2' rise=1 targ v(c4_chain) val='vdd/2' rise=1
.meas tran sc_delay_chain_chain_fall trig v(cin_chain) val='vdd/2' fall=1 targ v(c4_chain) val='vdd/2' fall=1
.meas tran sc_delay_chain_cout_n_rise trig v(cin_chain) val='vdd/2' rise=1 targ v(c0_chain) val='vdd/2' rise=1
.meas tran sc_delay_chain_cout_n_fall trig v(cin_chain) val='vdd/2' fall=1 targ v(c0_chain) val='vdd/2' fall=1
.meas tran sc_slew_chain_cout_n_rise trig v(c0_chain) val='0.2*vdd' rise=1 targ v(c0_chain) val='0.8*vdd' rise=1
.meas tran sc_slew_chain_cout_n_fall trig v(c0_chain) val='0.8*vdd' fall=1 targ v(c0_chain) val='0.2*vdd' fall=1
.meas tran sc_slew_chain_cin_n_rise trig v(cin_chain) val='0.2*vdd' rise=1 targ v(cin_chain) val='0.8*vdd' rise=1
.meas tran sc_slew_chain_cin_n_fall trig v(cin_chain) val='0.8*vdd' fall=1 targ v(cin_chain) val='0.2*vdd' fall=1
.meas tran sc_delay_chain_heavy_cout_n_rise trig v(cin_chain_heavy) val='vdd/2' rise=1 targ v(c0_chain_heavy) val='vdd/2' rise=1
.meas tran sc_delay_chain_heavy_cout_n_fall trig v(cin_chain_heavy) val='vdd/2' fall=1 targ v(c0_chain_heavy) val='vdd/2' fall=1
.meas tran sc_slew_chain_heavy_cout_n_rise trig v(c0_chain_heavy) val='0.2*vdd' rise=1 targ v(c0_chain_heavy) val='0.8*vdd' rise=1
.meas tran sc_slew_chain_heavy_cout_n_fall trig v(c0_chain_heavy) val='0.8*vdd' fall=1 targ v(c0_chain_heavy) val='0.2*vdd' fall=1
.meas tran sc_slew_chain_heavy_cin_n_rise trig v(cin_chain_heavy) val='0.2*vdd' rise=1 targ v(cin_chain_heavy) val='0.8*vdd' rise=1
.meas tran sc_slew_chain_heavy_cin_n_fall trig v(cin_chain_heavy) val='0.8*vdd' fall=1 targ v(cin_chain_heavy) val='0.2*vdd' fall=1
.meas tran sc_delay_cout_cout_rise trig v(cin_cout) val='vdd/2' fall=1 targ v(cout_cout) val='vdd/2' rise=1
.meas tran sc_delay_cout_cout_fall trig v(cin_cout) val='vdd/2' rise=1 targ v(cout_cout) val='vdd/2' fall=1
.meas tran sc_slew_cout_cout_rise trig v(cout_cout) val='0.2*vdd' rise=1 targ v(cout_cout) val='0.8*vdd' rise=1
.meas tran sc_slew_cout_cout_fall trig v(cout_cout) val='0.8*vdd' fall=1 targ v(cout_cout) val='0.2*vdd' fall=1
.meas tran sc_slew_cout_cin_n_rise trig v(cin_cout) val='0.2*vdd' rise=1 targ v(cin_cout) val='0.8*vdd' rise=1
.meas tran sc_slew_cout_cin_n_fall trig v(cin_cout) val='0.8*vdd' fall=1 targ v(cin_cout) val='0.2*vdd' fall=1
.meas tran sc_delay_cout_heavy_cout_rise trig v(cin_cout_heavy) val='vdd/2' fall=1 targ v(cout_cout_heavy) val='vdd/2' rise=1
.meas tran sc_delay_cout_heavy_cout_fall trig v(cin_cout_heavy) val='vdd/2' rise=1 targ v(cout_cout_heavy) val='vdd/2' fall=1
.meas tran sc_slew_cout_heavy_cout_rise trig v(cout_cout_heavy) val='0.2*vdd' rise=1 targ v(cout_cout_heavy) val='0.8*vdd' rise=1
.meas tran sc_slew_cout_heavy_cout_fall trig v(cout_cout_heavy) val='0.8*vdd' fall=1 targ v(cout_cout_heavy) val='0.2*vdd' fall=1
.meas tran sc_slew_cout_heavy_cin_n_rise trig v(cin_cout_heavy) val='0.2*vdd' rise=1 targ v(cin_cout_heavy) val='0.8*vdd' rise=1
.meas tran sc_slew_cout_heavy_cin_n_fall trig v(cin_cout_heavy) val='0.8*vdd' fall=1 targ v(cin_cout_heavy) val='0.2*vdd' fall=1
.meas tran sc_delay_light_cout_rise trig v(ramp) val='vdd/2' fall=1 targ v(cout_light) val='vdd/2' rise=1
.meas tran sc_delay_light_cout_fall trig v(ramp) val='vdd/2' rise=1 targ v(cout_light) val='vdd/2' fall=1
.meas tran sc_slew_light_cout_rise trig v(cout_light) val='0.2*vdd' rise=1 targ v(cout_light) val='0.8*vdd' rise=1
.meas tran sc_slew_light_cout_fall trig v(cout_light) val='0.8*vdd' fall=1 targ v(cout_light) val='0.2*vdd' fall=1
.meas tran sc_delay_light_cout_n_rise trig v(ramp) val='vdd/2' rise=1 targ v(c0_light) val='vdd/2' rise=1
.meas tran sc_delay_light_cout_n_fall trig v(ramp) val='vdd/2' fall=1 targ v(c0_light) val='vdd/2' fall=1
.meas tran sc_slew_light_cout_n_rise trig v(c0_light) val='0.2*vdd' rise=1 targ v(c0_light) val='0.8*vdd' rise=1
.meas tran sc_slew_light_cout_n_fall trig v(c0_light) val='0.8*vdd' fall=1 targ v(c0_light) val='0.2*vdd' fall=1
.meas tran sc_delay_cout_loaded_cout_n_rise trig v(ramp) val='vdd/2' rise=1 targ v(c0_cout_loaded) val='vdd/2' rise=1
.meas tran sc_delay_cout_loaded_cout_n_fall trig v(ramp) val='vdd/2' fall=1 targ v(c0_cout_loaded) val='vdd/2' fall=1
.meas tran sc_slew_cout_loaded_cout_n_rise trig v(c0_cout_loaded) val='0.2*vdd' rise=1 targ v(c0_cout_loaded) val='0.8*vdd' rise=1
.meas tran sc_slew_cout_loaded_cout_n_fall trig v(c0_cout_loaded) val='0.8*vdd' fall=1 targ v(c0_cout_loaded) val='0.2*vdd' fall=1
.meas tran sc_delay_cout_n_loaded_cout_rise trig v(ramp) val='vdd/2' fall=1 targ v(cout_cout_n_loaded) val='vdd/2' rise=1
.meas tran sc_delay_cout_n_loaded_cout_fall trig v(ramp) val='vdd/2' rise=1 targ v(cout_cout_n_loaded) val='vdd/2' fall=1
.meas tran sc_slew_cout_n_loaded_cout_rise trig v(cout_cout_n_loaded) val='0.2*vdd' rise=1 targ v(cout_cout_n_loaded) val='0.8*vdd' rise=1
.meas tran sc_slew_cout_n_loaded_cout_fall trig v(cout_cout_n_loaded) val='0.8*vdd' fall=1 targ v(cout_cout_n_loaded) val='0.2*vdd' fall=1
.meas tran sc_level_0_chain_cout find v(cout_chain) at=0.99n
.meas tran sc_level_0_chain_cout_n find v(c0_chain) at=0.99n
.meas tran sc_level_0_chain_chain find v(c4_chain) at=0.99n
.meas tran sc_level_0_chain_heavy_cout find v(cout_chain_heavy) at=0.99n
.meas tran sc_level_0_chain_heavy_cout_n find v(c0_chain_heavy) at=0.99n
.meas tran sc_level_0_chain_heavy_chain find v(c4_chain_heavy) at=0.99n
.meas tran sc_level_0_cout_cout find v(cout_cout) at=0.99n
.meas tran sc_level_0_cout_cout_n find v(c0_cout) at=0.99n
.meas tran sc_level_0_cout_heavy_cout find v(cout_cout_heavy) at=0.99n
.meas tran sc_level_0_cout_heavy_cout_n find v(c0_cout_heavy) at=0.99n
.meas tran sc_level_0_light_cout find v(cout_light) at=0.99n
.meas tran sc_level_0_light_cout_n find v(c0_light) at=0.99n
.meas tran sc_level_0_cout_loaded_cout find v(cout_cout_loaded) at=0.99n
.meas tran sc_level_0_cout_loaded_cout_n find v(c0_cout_loaded) at=0.99n
.meas tran sc_level_0_cout_n_loaded_cout find v(cout_cout_n_loaded) at=0.99n
.meas tran sc_level_0_cout_n_loaded_cout_n find v(c0_cout_n_loaded) at=0.99n
.meas tran sc_level_1_chain_cout find v(cout_chain) at=16.99n
.meas tran sc_level_1_chain_cout_n find v(c0_chain) at=16.99n
.meas tran sc_level_1_chain_chain find v(c4_chain) at=16.99n
.meas tran sc_level_1_chain_heavy_cout find v(cout_chain_heavy) at=16.99n
.meas tran sc_level_1_chain_heavy_cout_n find v(c0_chain_heavy) at=16.99n
.meas tran sc_level_1_chain_heavy_chain find v(c4_chain_heavy) at=16.99n
.meas tran sc_level_1_cout_cout find v(cout_cout) at=16.99n
.meas tran sc_level_1_cout_cout_n find v(c0_cout) at=16.99n
.meas tran sc_level_1_cout_heavy_cout find v(cout_cout_heavy) at=16.99n
.meas tran sc_level_1_cout_heavy_cout_n find v(c0_cout_heavy) at=16.99n
.meas tran sc_level_1_light_cout find v(cout_light) at=16.99n
.meas tran sc_level_1_light_cout_n find v(c0_light) at=16.99n
.meas tran sc_level_1_cout_loaded_cout find v(cout_cout_loaded) at=16.99n
.meas tran sc_level_1_cout_loaded_cout_n find v(c0_cout_loaded) at=16.99n
.meas tran sc_level_1_cout_n_loaded_cout find v(cout_cout_n_loaded) at=16.99n
.meas tran sc_level_1_cout_n_loaded_cout_n find v(c0_cout_n_loaded) at=16.99n
.meas tran sc_level_2_chain_cout find v(cout_chain) at=32.99n
.meas tran sc_level_2_chain_cout_n find v(c0_chain) at=32.99n
.meas tran sc_level_2_chain_chain find v(c4_chain) at=32.99n
.meas tran sc_level_2_chain_heavy_cout find v(cout_chain_heavy) at=32.99n
.meas tran sc_level_2_chain_heavy_cout_n find v(c0_chain_heavy) at=32.99n
.meas tran sc_level_2_chain_heavy_chain find v(c4_chain_heavy) at=32.99n
.meas tran sc_level_2_cout_cout find v(cout_cout) at=32.99n
.meas tran sc_level_2_cout_cout_n find v(c0_cout) at=32.99n
.meas tran sc_level_2_cout_heavy_cout find v(cout_cout_heavy) at=32.99n
.meas tran sc_level_2_cout_heavy_cout_n find v(c0_cout_heavy) at=32.99n
.meas tran sc_level_2_light_cout find v(cout_light) at=32.99n
.meas tran sc_level_2_light_cout_n find v(c0_light) at=32.99n
.meas tran sc_level_2_cout_loaded_cout find v(cout_cout_loaded) at=32.99n
.meas tran sc_level_2_cout_loaded_cout_n find v(c0_cout_loaded) at=32.99n
.meas tran sc_level_2_cout_n_loaded_cout find v(cout_cout_n_loaded) at=32.99n
.meas tran sc_level_2_cout_n_loaded_cout_n find v(c0_cout_n_loaded) at=32.99n

.control
set num_threads=1
.endc
.end
