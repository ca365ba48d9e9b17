* Carry ladder estimate with and without the S loads, slow corner
* =============================================================================
* benches/review/chain_s_load.sp  schematic estimate behind review cases 5.1, 5.2
* =============================================================================
* Each propagating bit is a carry transmission gate (0.74/1.12 um) from its
* CIN_N node to the next, plus its sum stage on the node: the sum transmission
* gate to S (0.40/0.62 um) and the two S mux devices gated by CIN_N, which pass
* X = 1 and XN = 0 to S. cs is the load on each S (wire and flip-flop D pin).
* Segment 2 is driven by sg13g2_inv_2 through 8 bits, segment 1 by
* sg13g2_nand2_2 through 7 bits. Run: ngspice -b chain_s_load.sp, with
* PDK=ihp-sg13g2 and the kit's .spiceinit beside the deck.

.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.temp 125
.param vdd=1.08 cs=0 cw=1f
.option num_threads=1

.subckt bit cin cout vdd vss
xcn cin x cout vss sg13_lv_nmos w=0.74u l=0.13u
xcp cin xn cout vdd sg13_lv_pmos w=1.12u l=0.13u
xsn cin x s vss sg13_lv_nmos w=0.40u l=0.13u
xsp cin xn s vdd sg13_lv_pmos w=0.62u l=0.13u
xmn s cin x vss sg13_lv_nmos w=0.40u l=0.13u
xmp s cin xn vdd sg13_lv_pmos w=0.62u l=0.13u
vx x 0 dc {vdd}
vxn xn 0 dc 0
cs s 0 {cs}
cw cout 0 {cw}
.ends

vdd vdd 0 dc {vdd}
vin in 0 pulse(0 {vdd} 0.2n 20p 20p 3n 6n)

* segment 2: repeater of drive 2 and 8 bits
xdrv2 c0 in vdd 0 sg13g2_inv_2
xa1 c0 c1 vdd 0 bit
xa2 c1 c2 vdd 0 bit
xa3 c2 c3 vdd 0 bit
xa4 c3 c4 vdd 0 bit
xa5 c4 c5 vdd 0 bit
xa6 c5 c6 vdd 0 bit
xa7 c6 c7 vdd 0 bit
xa8 c7 c8 vdd 0 bit

* segment 1: nand2 of drive 2 and 7 bits
xdrv1 d0 in vdd vdd 0 sg13g2_nand2_2
xb1 d0 d1 vdd 0 bit
xb2 d1 d2 vdd 0 bit
xb3 d2 d3 vdd 0 bit
xb4 d3 d4 vdd 0 bit
xb5 d4 d5 vdd 0 bit
xb6 d5 d6 vdd 0 bit
xb7 d6 d7 vdd 0 bit

.tran 2p 6n

.control
set num_threads=1
foreach load 0 5f
  alterparam cs=$load
  reset
  run
  meas tran seg2_fall trig v(in) val=0.54 rise=1 targ v(c8) val=0.54 fall=1
  meas tran seg2_rise trig v(in) val=0.54 fall=1 targ v(c8) val=0.54 rise=1
  meas tran seg1_fall trig v(in) val=0.54 rise=1 targ v(d7) val=0.54 fall=1
  meas tran seg1_rise trig v(in) val=0.54 fall=1 targ v(d7) val=0.54 rise=1
  echo "cs = $load"
  print seg2_fall seg2_rise seg1_fall seg1_rise
end
.endc
.end
