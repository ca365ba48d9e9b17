* zc_xnxo2_1 single-edge delays and DC levels
* =============================================================================
* benches/xnxo2_check.sp  second simulation of zc_xnxo2_1 delays and levels
* =============================================================================
* size_xnxo2.py fills the fields between at signs. Each copy sees one edge, so
* plain first-crossing measures apply. The transient starts from the DC
* operating point, so the levels at time 0 are static solutions.

.lib cornerMOSlv.lib @PROCESS@
.include sg13g2_stdcell.spice
.temp @TEMP@
.param vdd=@VDD@ t0=@T0@ per=@PERIOD@ ramp=@RAMP@

* Subcircuits under test
@SUBCKTS@

* Supply
vdd vdd 0 {vdd}

* Driver inputs, one pair a copy
@SOURCES@

* Copies: drivers, cell and loads
@INSTANCES@

.tran @STEP@ {t0+per}

* Measures
@MEASURES@

.control
set num_threads=1
.endc

.end
