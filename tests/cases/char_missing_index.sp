* zc_xnxo2_1 edge walk of A under b0, one delay measure left out
* =============================================================================
* tests/cases/char_missing_index.sp  ngspice log case for the characteriser's parser
* =============================================================================

.lib cornerMOSlv.lib mos_tt
.include zc_xnxo2_1.spice
.temp 25
.param vdd=1.2
.option seed=1

vvdd supply 0 {vdd}
va a 0 pwl(
+ 0 0
+ 4.404n 0
+ 4.565n {vdd}
+ 7.969n {vdd}
+ 8.13n 0)
vmark mark 0 pwl(
+ 0 0
+ 4.405n 0
+ 4.40505n 0
+ 4.4051n 0
+ 4.40516n 0
+ 4.40522n 0
+ 4.40528n 0
+ 4.40534n 0
+ 4.40541n 0
+ 4.40548n 0
+ 4.40555n 0
+ 4.40563n 0
+ 4.40571n 0
+ 4.4058n 0
+ 4.40589n 0
+ 4.40598n 0
+ 4.40608n 0
+ 4.40618n 0
+ 4.40629n 0
+ 4.40641n 0
+ 4.40653n 0
+ 4.40665n 0
+ 4.40679n 0
+ 4.40693n 0
+ 4.40707n 0
+ 4.40723n 0
+ 4.40739n 0
+ 4.40756n 0
+ 4.40773n 0
+ 4.40792n 0
+ 4.40812n 0
+ 4.40832n 0
+ 4.40854n 0
+ 4.40876n 0
+ 4.409n 0
+ 4.40925n 0
+ 4.40952n 0
+ 4.40979n 0
+ 4.41008n 0
+ 4.41039n 0
+ 4.4107n 0
+ 4.41104n 0
+ 4.41139n 0
+ 4.41176n 0
+ 4.41215n 0
+ 4.41256n 0
+ 4.41299n 0
+ 4.41343n 0
+ 4.41391n 0
+ 4.4144n 0
+ 4.41492n 0
+ 4.41547n 0
+ 4.41604n 0
+ 4.41664n 0
+ 4.41727n 0
+ 4.41794n 0
+ 4.41864n 0
+ 4.41937n 0
+ 4.42014n 0
+ 4.42094n 0
+ 4.42179n 0
+ 4.42268n 0
+ 4.42361n 0
+ 4.42459n 0
+ 4.42562n 0
+ 4.4267n 0
+ 4.42784n 0
+ 4.42903n 0
+ 4.43028n 0
+ 4.4316n 0
+ 4.43298n 0
+ 4.43443n 0
+ 4.43595n 0
+ 4.43755n 0
+ 4.43922n 0
+ 4.44098n 0
+ 4.44283n 0
+ 4.44477n 0
+ 4.44681n 0
+ 4.44895n 0
+ 4.4512n 0
+ 4.45356n 0
+ 4.45604n 0
+ 4.45864n 0
+ 4.46137n 0
+ 4.46424n 0
+ 4.46725n 0
+ 4.47042n 0
+ 4.47374n 0
+ 4.47722n 0
+ 4.48089n 0
+ 4.48473n 0
+ 4.48877n 0
+ 4.49301n 0
+ 4.49746n 0
+ 4.50213n 0
+ 4.50703n 0
+ 4.51219n 0
+ 4.5176n 0
+ 4.52328n 0
+ 4.52924n 0
+ 4.5355n 0
+ 4.54208n 0
+ 4.54898n 0
+ 4.55623n 0
+ 4.56384n 0
+ 4.57183n 0
+ 4.58022n 0
+ 4.58904n 0
+ 4.59829n 0
+ 4.608n 0
+ 4.6182n 0
+ 4.62891n 0
+ 4.64016n 0
+ 4.65197n 0
+ 4.66436n 0
+ 4.67738n 0
+ 4.69105n 0
+ 4.7054n 0
+ 4.72047n 0
+ 4.7363n 0
+ 4.75291n 0
+ 4.77036n 0
+ 4.78868n 0
+ 4.80791n 0
+ 4.8281n 0
+ 4.84931n 0
+ 4.87158n 0
+ 4.89495n 0
+ 4.9195n 0
+ 4.94528n 0
+ 4.97234n 0
+ 5.00076n 0
+ 5.0306n 0
+ 5.06193n 0
+ 5.09482n 0
+ 5.12936n 0
+ 5.16563n 0
+ 5.20371n 0
+ 5.2437n 0
+ 5.28568n 0
+ 5.32977n 0
+ 5.37606n 0
+ 5.42466n 0
+ 5.47569n 0
+ 5.52928n 0
+ 5.58554n 0
+ 5.64462n 0
+ 5.70665n 0
+ 5.77178n 0
+ 5.84017n 0
+ 5.91198n 0
+ 5.98738n 0
+ 6.06655n 0
+ 6.14967n 0
+ 6.23696n 0
+ 6.3286n 0
+ 6.42483n 0
+ 6.52588n 0
+ 6.63197n 0
+ 6.74337n 0
+ 6.86034n 0
+ 6.98315n 0
+ 7.11211n 0
+ 7.24752n 0
+ 7.38969n 0
+ 7.53898n 0
+ 7.69573n 0
+ 7.86031n 0
+ 7.97n 0
+ 7.97005n 0
+ 7.9701n 0
+ 7.97016n 0
+ 7.97022n 0
+ 7.97028n 0
+ 7.97034n 0
+ 7.97041n 0
+ 7.97048n 0
+ 7.97055n 0
+ 7.97063n 0
+ 7.97071n 0
+ 7.9708n 0
+ 7.97089n 0
+ 7.97098n 0
+ 7.97108n 0
+ 7.97118n 0
+ 7.97129n 0
+ 7.97141n 0
+ 7.97153n 0
+ 7.97165n 0
+ 7.97179n 0
+ 7.97193n 0
+ 7.97207n 0
+ 7.97223n 0
+ 7.97239n 0
+ 7.97256n 0
+ 7.97273n 0
+ 7.97292n 0
+ 7.97312n 0
+ 7.97332n 0
+ 7.97354n 0
+ 7.97376n 0
+ 7.974n 0
+ 7.97425n 0
+ 7.97452n 0
+ 7.97479n 0
+ 7.97508n 0
+ 7.97539n 0
+ 7.9757n 0
+ 7.97604n 0
+ 7.97639n 0
+ 7.97676n 0
+ 7.97715n 0
+ 7.97756n 0
+ 7.97799n 0
+ 7.97843n 0
+ 7.97891n 0
+ 7.9794n 0
+ 7.97992n 0
+ 7.98047n 0
+ 7.98104n 0
+ 7.98164n 0
+ 7.98227n 0
+ 7.98294n 0
+ 7.98364n 0
+ 7.98437n 0
+ 7.98514n 0
+ 7.98594n 0
+ 7.98679n 0
+ 7.98768n 0
+ 7.98861n 0
+ 7.98959n 0
+ 7.99062n 0
+ 7.9917n 0
+ 7.99284n 0
+ 7.99403n 0
+ 7.99528n 0
+ 7.9966n 0
+ 7.99798n 0
+ 7.99943n 0
+ 8.00095n 0
+ 8.00255n 0
+ 8.00422n 0
+ 8.00598n 0
+ 8.00783n 0
+ 8.00977n 0
+ 8.01181n 0
+ 8.01395n 0
+ 8.0162n 0
+ 8.01856n 0
+ 8.02104n 0
+ 8.02364n 0
+ 8.02637n 0
+ 8.02924n 0
+ 8.03225n 0
+ 8.03542n 0
+ 8.03874n 0
+ 8.04222n 0
+ 8.04589n 0
+ 8.04973n 0
+ 8.05377n 0
+ 8.05801n 0
+ 8.06246n 0
+ 8.06713n 0
+ 8.07203n 0
+ 8.07719n 0
+ 8.0826n 0
+ 8.08828n 0
+ 8.09424n 0
+ 8.1005n 0
+ 8.10708n 0
+ 8.11398n 0
+ 8.12123n 0
+ 8.12884n 0
+ 8.13683n 0
+ 8.14522n 0
+ 8.15404n 0
+ 8.16329n 0
+ 8.173n 0
+ 8.1832n 0
+ 8.19391n 0
+ 8.20516n 0
+ 8.21697n 0
+ 8.22936n 0
+ 8.24238n 0
+ 8.25605n 0
+ 8.2704n 0
+ 8.28547n 0
+ 8.3013n 0
+ 8.31791n 0
+ 8.33536n 0
+ 8.35368n 0
+ 8.37291n 0
+ 8.3931n 0
+ 8.41431n 0
+ 8.43658n 0
+ 8.45995n 0
+ 8.4845n 0
+ 8.51028n 0
+ 8.53734n 0
+ 8.56576n 0
+ 8.5956n 0
+ 8.62693n 0
+ 8.65982n 0
+ 8.69436n 0
+ 8.73063n 0
+ 8.76871n 0
+ 8.8087n 0
+ 8.85068n 0
+ 8.89477n 0
+ 8.94106n 0
+ 8.98966n 0
+ 9.04069n 0
+ 9.09428n 0
+ 9.15054n 0
+ 9.20962n 0
+ 9.27165n 0
+ 9.33678n 0
+ 9.40517n 0
+ 9.47698n 0
+ 9.55238n 0
+ 9.63155n 0
+ 9.71467n 0
+ 9.80196n 0
+ 9.8936n 0
+ 9.98983n 0
+ 10.0909n 0
+ 10.197n 0
+ 10.3084n 0
+ 10.4253n 0
+ 10.5482n 0
+ 10.6771n 0
+ 10.8125n 0
+ 10.9547n 0
+ 11.104n 0
+ 11.2607n 0
+ 11.4253n 0)
vb b 0 0
xcell a b x xn supply 0 zc_xnxo2_1
cload_x x 0 0.0234p
cload_xn xn 0 0.0234p
.tran 0.01n 11.634n 0 0.05n

.meas tran zcd_a_b0_x_r_s1_l1 trig v(a) val='0.5*vdd' td=4.404n rise=1 targ v(x) val='0.5*vdd' td=4.404n rise=1
.meas tran zct_a_b0_x_r_s1_l1 trig v(x) val='0.2*vdd' td=4.404n rise=1 targ v(x) val='0.8*vdd' td=4.404n rise=1
.meas tran zcd_a_b0_xn_r_s1_l1 trig v(a) val='0.5*vdd' td=4.404n rise=1 targ v(xn) val='0.5*vdd' td=4.404n fall=1
.meas tran zct_a_b0_xn_r_s1_l1 trig v(xn) val='0.8*vdd' td=4.404n fall=1 targ v(xn) val='0.2*vdd' td=4.404n fall=1
.meas tran zcq_a_b0_r_s1_l1 integ i(vvdd) from=4.404n to=7.969n
.meas tran zci_a_b0_r_s1_l1 find i(vvdd) at=7.969n
.meas tran zcd_a_b0_x_f_s1_l1 trig v(a) val='0.5*vdd' td=7.969n fall=1 targ v(x) val='0.5*vdd' td=7.969n fall=1
.meas tran zct_a_b0_x_f_s1_l1 trig v(x) val='0.8*vdd' td=7.969n fall=1 targ v(x) val='0.2*vdd' td=7.969n fall=1
.meas tran zct_a_b0_xn_f_s1_l1 trig v(xn) val='0.2*vdd' td=7.969n rise=1 targ v(xn) val='0.8*vdd' td=7.969n rise=1
.meas tran zcq_a_b0_f_s1_l1 integ i(vvdd) from=7.969n to=11.534n
.meas tran zci_a_b0_f_s1_l1 find i(vvdd) at=11.534n
.meas tran zcv_a_b0_w0_x find v(x) at=4.404n
.meas tran zcv_a_b0_w0_xn find v(xn) at=4.404n
.meas tran zcv_a_b0_w0_bn find v(xcell.bn) at=4.404n
.meas tran zcv_a_b0_w1_x find v(x) at=7.969n
.meas tran zcv_a_b0_w1_xn find v(xn) at=7.969n
.meas tran zcv_a_b0_w1_bn find v(xcell.bn) at=7.969n
.meas tran zcv_a_b0_w2_x find v(x) at=11.534n
.meas tran zcv_a_b0_w2_xn find v(xn) at=11.534n
.meas tran zcv_a_b0_w2_bn find v(xcell.bn) at=11.534n

.control
set num_threads=1
.endc
.end
