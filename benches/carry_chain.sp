* carry chain of four zc_fa20c_1 bits between two zc_cinv_2 repeaters
* =============================================================================
* benches/carry_chain.sp  extracted carry chain, both edges
* =============================================================================
* signoff supplies the models, the corner's vdd and temperature, and the
* extracted cells. benches/carry_chain.py reads the measures from run.log and
* times the same chain (benches/carry_chain.v) in OpenSTA.

.param first=0.5n window=4n ramp=100p

* -- Supply --------------------------------------------------------------------

vdd vdd 0 {vdd}

* -- Driver -------------------------------------------------------------------

* The inverter turns the source around, so CIN_N falls in the first window and
* rises in the second. The 0 to 100% ramp of 100 ps is 60 ps from 20 to 80%,
* which the OpenSTA run takes as the input transition.
vin in 0 pwl(0 0 {first} 0 {first+ramp} {vdd} {first+window} {vdd} {first+window+ramp} 0)
xdrive cin_n in vdd 0 sg13g2_inv_1
ccin_n cin_n 0 1f

* -- Chain --------------------------------------------------------------------

* Every bit propagates (A = 1, B = 0), so each COUT_N follows its CIN_N. Each S
* carries 3 fF of net and the D pin of a kit flip-flop, held open by a low clock
* with reset off, and each carry node 1 fF.
xrepeater0 cin_n cout0 c0 vdd 0 zc_cinv_2
cc0 c0 0 1f

xbit0 vdd 0 c0 s0 c1 vdd 0 zc_fa20c_1
cs0 s0 0 3f
xflop0 q0 0 s0 vdd vdd 0 sg13g2_dfrbpq_1
cc1 c1 0 1f

xbit1 vdd 0 c1 s1 c2 vdd 0 zc_fa20c_1
cs1 s1 0 3f
xflop1 q1 0 s1 vdd vdd 0 sg13g2_dfrbpq_1
cc2 c2 0 1f

xbit2 vdd 0 c2 s2 c3 vdd 0 zc_fa20c_1
cs2 s2 0 3f
xflop2 q2 0 s2 vdd vdd 0 sg13g2_dfrbpq_1
cc3 c3 0 1f

xbit3 vdd 0 c3 s3 c4 vdd 0 zc_fa20c_1
cs3 s3 0 3f
xflop3 q3 0 s3 vdd vdd 0 sg13g2_dfrbpq_1
cc4 c4 0 1f

* The next repeater is the load of the last COUT_N.
xrepeater1 c4 cout1 c5 vdd 0 zc_cinv_2
cc5 c5 0 1f

.tran 2p {first+2*window} 0 20p

* -- Measures ------------------------------------------------------------------

* Delays from CIN_N of the first repeater to COUT_N of the last bit, in ns, and
* the levels that the script checks before each edge and at the end.
.meas tran chain_fall_s trig v(cin_n) val={vdd/2} fall=1 targ v(c4) val={vdd/2} fall=1
.meas tran chain_rise_s trig v(cin_n) val={vdd/2} rise=1 targ v(c4) val={vdd/2} rise=1
.meas tran chain_fall param='chain_fall_s*1e9'
.meas tran chain_rise param='chain_rise_s*1e9'
.meas tran chain_start_c4 find v(c4) at={first}
.meas tran chain_low_c4 find v(c4) at={first+window}
.meas tran chain_high_c4 find v(c4) at={first+2*window}
.meas tran chain_start_s3 find v(s3) at={first}
.meas tran chain_low_s3 find v(s3) at={first+window}
.meas tran chain_high_s3 find v(s3) at={first+2*window}

.control
set num_threads=1
.endc

.end
