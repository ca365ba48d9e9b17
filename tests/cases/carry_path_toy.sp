* Whole carry path toy, generate0, slow_1p08V_125C, period 2 ns
* =============================================================================
* toy.slow_1p08V_125C.generate0.2000.sp  written by benches/carry_path
* =============================================================================

.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125
.param vdd=1.08
.option seed=1
.option noopiter

.subckt path a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 co vdd vss
xinv0 s0 a0 vdd vss sg13g2_inv_1
xinv1 s1 a0 vdd vss sg13g2_inv_1
xinv2 s2 a0 vdd vss sg13g2_inv_1
xinv3 s3 a0 vdd vss sg13g2_inv_1
xinv4 s4 a0 vdd vss sg13g2_inv_1
xinv5 s5 a0 vdd vss sg13g2_inv_1
xinv6 s6 a0 vdd vss sg13g2_inv_1
xinv7 s7 a0 vdd vss sg13g2_inv_1
xinv8 s8 a0 vdd vss sg13g2_inv_1
xinv9 s9 a0 vdd vss sg13g2_inv_1
xinv10 s10 a0 vdd vss sg13g2_inv_1
xinv11 s11 a0 vdd vss sg13g2_inv_1
xinv12 s12 a0 vdd vss sg13g2_inv_1
xinv13 s13 a0 vdd vss sg13g2_inv_1
xinv14 s14 a0 vdd vss sg13g2_inv_1
xinv15 s15 a0 vdd vss sg13g2_inv_1
xbuf co a0 vdd vss sg13g2_buf_1
.ends

vsupply vdd 0 {vdd}
vclk clk 0 pwl(0n 0 0.3n 0 0.4n {vdd} 1.3n {vdd} 1.4n 0 2.3n 0 2.4n {vdd})

xpath a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 co vdd 0 path
vdlaunch dlaunch 0 {vdd}
xlaunch a0 clk dlaunch vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xlaunch.net5)=0 v(xlaunch.net1)={vdd} v(xlaunch.net2)={vdd}
vdin0 din0 0 {vdd}
xdin0 b0 din0 vdd 0 sg13g2_buf_1
cwa0 a0 0 3.000e-15
cwb0 b0 0 3.000e-15
va1 a1 0 0
vdin1 b1 0 {vdd}
cwa1 a1 0 3.000e-15
cwb1 b1 0 3.000e-15
va2 a2 0 0
vdin2 b2 0 {vdd}
cwa2 a2 0 3.000e-15
cwb2 b2 0 3.000e-15
va3 a3 0 0
vdin3 b3 0 {vdd}
cwa3 a3 0 3.000e-15
cwb3 b3 0 3.000e-15
va4 a4 0 0
vdin4 b4 0 {vdd}
cwa4 a4 0 3.000e-15
cwb4 b4 0 3.000e-15
va5 a5 0 0
vdin5 b5 0 {vdd}
cwa5 a5 0 3.000e-15
cwb5 b5 0 3.000e-15
va6 a6 0 0
vdin6 b6 0 {vdd}
cwa6 a6 0 3.000e-15
cwb6 b6 0 3.000e-15
va7 a7 0 0
vdin7 b7 0 {vdd}
cwa7 a7 0 3.000e-15
cwb7 b7 0 3.000e-15
va8 a8 0 0
vdin8 b8 0 {vdd}
cwa8 a8 0 3.000e-15
cwb8 b8 0 3.000e-15
va9 a9 0 0
vdin9 b9 0 {vdd}
cwa9 a9 0 3.000e-15
cwb9 b9 0 3.000e-15
va10 a10 0 0
vdin10 b10 0 {vdd}
cwa10 a10 0 3.000e-15
cwb10 b10 0 3.000e-15
va11 a11 0 0
vdin11 b11 0 {vdd}
cwa11 a11 0 3.000e-15
cwb11 b11 0 3.000e-15
va12 a12 0 0
vdin12 b12 0 {vdd}
cwa12 a12 0 3.000e-15
cwb12 b12 0 3.000e-15
va13 a13 0 0
vdin13 b13 0 {vdd}
cwa13 a13 0 3.000e-15
cwb13 b13 0 3.000e-15
va14 a14 0 0
vdin14 b14 0 {vdd}
cwa14 a14 0 3.000e-15
cwb14 b14 0 3.000e-15
va15 a15 0 0
vdin15 b15 0 {vdd}
cwa15 a15 0 3.000e-15
cwb15 b15 0 3.000e-15
xcap_s0 q_s0 clk s0 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s0.net5)={vdd} v(xcap_s0.net1)=0 v(xcap_s0.net2)=0
cw_s0 s0 0 3.000e-15
xcap_s1 q_s1 clk s1 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s1.net5)={vdd} v(xcap_s1.net1)=0 v(xcap_s1.net2)=0
cw_s1 s1 0 3.000e-15
xcap_s2 q_s2 clk s2 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s2.net5)={vdd} v(xcap_s2.net1)=0 v(xcap_s2.net2)=0
cw_s2 s2 0 3.000e-15
xcap_s3 q_s3 clk s3 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s3.net5)={vdd} v(xcap_s3.net1)=0 v(xcap_s3.net2)=0
cw_s3 s3 0 3.000e-15
xcap_s4 q_s4 clk s4 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s4.net5)={vdd} v(xcap_s4.net1)=0 v(xcap_s4.net2)=0
cw_s4 s4 0 3.000e-15
xcap_s5 q_s5 clk s5 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s5.net5)={vdd} v(xcap_s5.net1)=0 v(xcap_s5.net2)=0
cw_s5 s5 0 3.000e-15
xcap_s6 q_s6 clk s6 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s6.net5)={vdd} v(xcap_s6.net1)=0 v(xcap_s6.net2)=0
cw_s6 s6 0 3.000e-15
xcap_s7 q_s7 clk s7 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s7.net5)={vdd} v(xcap_s7.net1)=0 v(xcap_s7.net2)=0
cw_s7 s7 0 3.000e-15
xcap_s8 q_s8 clk s8 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s8.net5)={vdd} v(xcap_s8.net1)=0 v(xcap_s8.net2)=0
cw_s8 s8 0 3.000e-15
xcap_s9 q_s9 clk s9 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s9.net5)={vdd} v(xcap_s9.net1)=0 v(xcap_s9.net2)=0
cw_s9 s9 0 3.000e-15
xcap_s10 q_s10 clk s10 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s10.net5)={vdd} v(xcap_s10.net1)=0 v(xcap_s10.net2)=0
cw_s10 s10 0 3.000e-15
xcap_s11 q_s11 clk s11 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s11.net5)={vdd} v(xcap_s11.net1)=0 v(xcap_s11.net2)=0
cw_s11 s11 0 3.000e-15
xcap_s12 q_s12 clk s12 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s12.net5)={vdd} v(xcap_s12.net1)=0 v(xcap_s12.net2)=0
cw_s12 s12 0 3.000e-15
xcap_s13 q_s13 clk s13 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s13.net5)={vdd} v(xcap_s13.net1)=0 v(xcap_s13.net2)=0
cw_s13 s13 0 3.000e-15
xcap_s14 q_s14 clk s14 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s14.net5)={vdd} v(xcap_s14.net1)=0 v(xcap_s14.net2)=0
cw_s14 s14 0 3.000e-15
xcap_s15 q_s15 clk s15 vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_s15.net5)={vdd} v(xcap_s15.net1)=0 v(xcap_s15.net2)=0
cw_s15 s15 0 3.000e-15
xcap_co q_co clk co vdd vdd 0 sg13g2_dfrbpq_1
.ic v(xcap_co.net5)=0 v(xcap_co.net1)={vdd} v(xcap_co.net2)={vdd}
cw_co co 0 3.000e-15

.tran 0.02n 3.1n 0 0.05n

.meas tran cp_pre_s0 find v(s0) at=0.3n
.meas tran cp_q_s0 find v(q_s0) at=3.09n
.meas tran cp_pre_s1 find v(s1) at=0.3n
.meas tran cp_q_s1 find v(q_s1) at=3.09n
.meas tran cp_pre_s2 find v(s2) at=0.3n
.meas tran cp_q_s2 find v(q_s2) at=3.09n
.meas tran cp_pre_s3 find v(s3) at=0.3n
.meas tran cp_q_s3 find v(q_s3) at=3.09n
.meas tran cp_pre_s4 find v(s4) at=0.3n
.meas tran cp_q_s4 find v(q_s4) at=3.09n
.meas tran cp_pre_s5 find v(s5) at=0.3n
.meas tran cp_q_s5 find v(q_s5) at=3.09n
.meas tran cp_pre_s6 find v(s6) at=0.3n
.meas tran cp_q_s6 find v(q_s6) at=3.09n
.meas tran cp_pre_s7 find v(s7) at=0.3n
.meas tran cp_q_s7 find v(q_s7) at=3.09n
.meas tran cp_pre_s8 find v(s8) at=0.3n
.meas tran cp_q_s8 find v(q_s8) at=3.09n
.meas tran cp_pre_s9 find v(s9) at=0.3n
.meas tran cp_q_s9 find v(q_s9) at=3.09n
.meas tran cp_pre_s10 find v(s10) at=0.3n
.meas tran cp_q_s10 find v(q_s10) at=3.09n
.meas tran cp_pre_s11 find v(s11) at=0.3n
.meas tran cp_q_s11 find v(q_s11) at=3.09n
.meas tran cp_pre_s12 find v(s12) at=0.3n
.meas tran cp_q_s12 find v(q_s12) at=3.09n
.meas tran cp_pre_s13 find v(s13) at=0.3n
.meas tran cp_q_s13 find v(q_s13) at=3.09n
.meas tran cp_pre_s14 find v(s14) at=0.3n
.meas tran cp_q_s14 find v(q_s14) at=3.09n
.meas tran cp_pre_s15 find v(s15) at=0.3n
.meas tran cp_q_s15 find v(q_s15) at=3.09n
.meas tran cp_pre_co find v(co) at=0.3n
.meas tran cp_q_co find v(q_co) at=3.09n

.control
set num_threads=1
.endc
.end
