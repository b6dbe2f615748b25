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
tran 20n 30u
wrdata idd.txt i(v.xb.xp.vsm) v(xb.xp.pin0) v(xb.xp.pin1) v(xb.xp.pin2)
+ v(xb.xp.pin3) v(xb.xp.pin4) v(xb.xp.pin5) v(xb.xp.pin6) v(xb.xp.pin7)
.endc

.end
