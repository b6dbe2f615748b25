* Okabias psrr testbench: supply sensitivity of every output

* =============================================================================
* psrr.spice   Output current against a unit AC on the common supply
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* macro, driver and loads all hang on this one source
VDD     vdd    0  dc {vdd} ac 1
VPD     pdin   0  0

XB      vdd 0 pdin  okabias_bench

.control
set wr_singlescale
set wr_vecnames
op
wrdata psrr_op.txt i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ v(xb.xp.pin0) v(xb.xp.pin1) v(xb.xp.pin2) v(xb.xp.pin3)
+ v(xb.xp.pin4) v(xb.xp.pin5) v(xb.xp.pin6) v(xb.xp.pin7) v(vdd)
ac dec 20 1 100meg
wrdata psrr_ac.txt i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
.endc

.end
