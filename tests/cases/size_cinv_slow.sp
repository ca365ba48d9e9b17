* zc_cinv_2 sizing 1.48/2.24 1.48/2.24 on 4 propagating bits, slow_1p08V_125C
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
XMN1 COUT_N COUT VSS VSS sg13_lv_nmos w=1.480u l=0.13u ng=2 ad=2.8120e-13 as=5.0320e-13 pd=2.2400e-06 ps=4.3200e-06 m=1
XMP1 COUT_N COUT VDD VDD sg13_lv_pmos w=2.240u l=0.13u ng=2 ad=4.2560e-13 as=7.6160e-13 pd=3.0000e-06 ps=5.8400e-06 m=1
.ends

.subckt cinv_load CIN_N COUT COUT_N VDD VSS
XMN0 COUT CIN_N VSS VSS sg13_lv_nmos w=1.480u l=0.13u ng=2 ad=2.8120e-13 as=5.0320e-13 pd=2.2400e-06 ps=4.3200e-06 m=1
XMP0 COUT CIN_N VDD VDD sg13_lv_pmos w=2.240u l=0.13u ng=2 ad=4.2560e-13 as=7.6160e-13 pd=3.0000e-06 ps=5.8400e-06 m=1
XMN1 COUT_N COUT VSS VSS sg13_lv_nmos w=1.480u l=0.13u ng=2 ad=2.8120e-13 as=5.0320e-13 pd=2.2400e-06 ps=4.3200e-06 m=1
XMP1 COUT_N COUT VDD VDD sg13_lv_pmos w=2.240u l=0.13u ng=2 ad=4.2560e-13 as=7.6160e-13 pd=3.0000e-06 ps=5.8400e-06 m=1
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
vin in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 5n 0 5.1n {vdd})

* chain copy: COUT open, COUT_N into four bits and the next repeater
xdrive cin in vdd 0 sg13g2_inv_1
xcinv cin cout c0 vdd 0 cinv_swept
ccin cin 0 1.000e-15
cc0 c0 0 1.000e-15
xbit1 vdd 0 c0 s1 c1 vdd 0 bit
cc1 c1 0 1.000e-15
cs1 s1 0 3.000e-15
xflop1 q1 0 s1 vdd vdd 0 sg13g2_dfrbpq_1
xbit2 vdd 0 c1 s2 c2 vdd 0 bit
cc2 c2 0 1.000e-15
cs2 s2 0 3.000e-15
xflop2 q2 0 s2 vdd vdd 0 sg13g2_dfrbpq_1
xbit3 vdd 0 c2 s3 c3 vdd 0 bit
cc3 c3 0 1.000e-15
cs3 s3 0 3.000e-15
xflop3 q3 0 s3 vdd vdd 0 sg13g2_dfrbpq_1
xbit4 vdd 0 c3 s4 c4 vdd 0 bit
cc4 c4 0 1.000e-15
cs4 s4 0 3.000e-15
xflop4 q4 0 s4 vdd vdd 0 sg13g2_dfrbpq_1
xnext c4 next next_n vdd 0 cinv_load

* COUT copy: COUT into 5 fF, COUT_N open
xdrive_out cin_out in vdd 0 sg13g2_inv_1
xcinv_out cin_out cout_out cout_n_out vdd 0 cinv_swept
ccin_out cin_out 0 1.000e-15
cout_load cout_out 0 5.000e-15

.tran 0.01n 9n 0 0.01n

.meas tran sc_chain_rise trig v(cin) val='vdd/2' rise=1 targ v(c4) val='vdd/2' rise=1
.meas tran sc_chain_fall trig v(cin) val='vdd/2' fall=1 targ v(c4) val='vdd/2' fall=1
.meas tran sc_stage_rise trig v(cin) val='vdd/2' rise=1 targ v(c0) val='vdd/2' rise=1
.meas tran sc_stage_fall trig v(cin) val='vdd/2' fall=1 targ v(c0) val='vdd/2' fall=1
.meas tran sc_cout_fall trig v(cin_out) val='vdd/2' rise=1 targ v(cout_out) val='vdd/2' fall=1
.meas tran sc_cout_rise trig v(cin_out) val='vdd/2' fall=1 targ v(cout_out) val='vdd/2' rise=1
.meas tran sc_level_0_chain find v(c4) at=0.99n
.meas tran sc_level_0_cout find v(cout_out) at=0.99n
.meas tran sc_level_1_chain find v(c4) at=4.99n
.meas tran sc_level_1_cout find v(cout_out) at=4.99n
.meas tran sc_level_2_chain find v(c4) at=8.99n
.meas tran sc_level_2_cout find v(cout_out) at=8.99n

.control
set num_threads=1
.endc
.end
