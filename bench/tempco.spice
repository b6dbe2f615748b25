* Okabias tempco testbench: output current from -40 to 105 C

* =============================================================================
* tempco.spice   Output current against temperature, loaded
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

VDD     vdd    0  {vdd}
VPD     pdin   0  0

XB      vdd 0 pdin  okabias_bench

.control
set wr_singlescale
set wr_vecnames

* 1 C steps keep 27 C on the grid
dc temp -40 105 1
wrdata tempco.txt i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ v(xb.xp.pin0) v(xb.xp.pin1) v(xb.xp.pin2) v(xb.xp.pin3)
+ v(xb.xp.pin4) v(xb.xp.pin5) v(xb.xp.pin6) v(xb.xp.pin7)
.endc

.end
