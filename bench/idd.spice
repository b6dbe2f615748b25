* Okabias idd testbench: supply current in operation

* =============================================================================
* idd.spice   Macro supply current, delivered outputs excluded
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* VSM in the fixture sees the macro's own supply pin, so the delivered output
* currents, which the loads draw from the supply, are not in it
VDD     vdd    0  {vdd}
VPD     pdin   0  0

XB      vdd 0 pdin  okabias_bench

.control
set wr_singlescale
set wr_vecnames
save i(v.xb.xp.vsm) v(xb.xp.pin0) v(xb.xp.pin1) v(xb.xp.pin2) v(xb.xp.pin3)
+ v(xb.xp.pin4) v(xb.xp.pin5) v(xb.xp.pin6) v(xb.xp.pin7)
+ i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
tran 20n 30u
wrdata idd.txt i(v.xb.xp.vsm) v(xb.xp.pin0) v(xb.xp.pin1) v(xb.xp.pin2)
+ v(xb.xp.pin3) v(xb.xp.pin4) v(xb.xp.pin5) v(xb.xp.pin6) v(xb.xp.pin7)
+ i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)

* Settled reference: supply ramp from zero with PD low.  Gear integration,
* because the trapezoidal rule rings from sample to sample after the start.
option method=gear
let vtop = @vdd[dc]
set top = "$&vtop"
alter @vdd[pwl] = [ 0 0 5u $top ]
tran 20n 60u
wrdata idd_powerup.txt i(v.xb.xp.vsm)
+ i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
.endc

.end
