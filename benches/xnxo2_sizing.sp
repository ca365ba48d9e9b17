* zc_xnxo2_1 sizing walk over every single-input edge
* =============================================================================
* benches/xnxo2_sizing.sp  edge walk testbench for zc_xnxo2_1 and kit XOR cells
* =============================================================================
* size_xnxo2.py fills the fields between at signs and writes one deck a run.

.lib cornerMOSlv.lib @PROCESS@
.include sg13g2_stdcell.spice
.temp @TEMP@
.param vdd=@VDD@ t0=@T0@ per=@PERIOD@ ramp=@RAMP@

* Subcircuits under test
@SUBCKTS@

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
@INSTANCES@

.tran @STEP@ {t0+8*per}

* Measures
@MEASURES@

.control
set num_threads=1
.endc

.end
