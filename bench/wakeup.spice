* Okabias wakeup testbench: release from power-down

* =============================================================================
* wakeup.spice   Output settling after power-down is released
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* The run starts in power-down, solved as such, with no .ic.  PD falls at
* 2 us with a 1 ns edge.
VDD     vdd    0  {vdd}
VPD     pdin   0  pwl(0 {vdd} 2u {vdd} 2.001u 0)

XB      vdd 0 pdin  okabias_bench

.control
set wr_singlescale
set wr_vecnames
save i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ v(xb.xp.pd) v(xb.xp.xdut.iref) v(xb.xp.xdut.icas) v(vdd)
+ v(xb.xp.pin0) v(xb.xp.pin1) v(xb.xp.pin2) v(xb.xp.pin3)
+ v(xb.xp.pin4) v(xb.xp.pin5) v(xb.xp.pin6) v(xb.xp.pin7)

tran 5n 42u
wrdata wakeup.txt i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ v(xb.xp.pd) v(xb.xp.xdut.iref) v(xb.xp.xdut.icas) v(vdd)
+ v(xb.xp.pin0) v(xb.xp.pin1) v(xb.xp.pin2) v(xb.xp.pin3)
+ v(xb.xp.pin4) v(xb.xp.pin5) v(xb.xp.pin6) v(xb.xp.pin7)

* again with gmin far below the default, so no leakage path helps the start
option gmin=1e-15
tran 5n 42u
wrdata wakeup_gmin.txt i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ v(xb.xp.pd) v(xb.xp.xdut.iref) v(xb.xp.xdut.icas) v(vdd)
+ v(xb.xp.pin0) v(xb.xp.pin1) v(xb.xp.pin2) v(xb.xp.pin3)
+ v(xb.xp.pin4) v(xb.xp.pin5) v(xb.xp.pin6) v(xb.xp.pin7)

* Settled reference: supply ramp from zero with PD low, at the default gmin.
* Gear integration, because the trapezoidal rule rings from sample to sample
* after the start.
option gmin=1e-12 method=gear
let vtop = @vdd[dc]
set top = "$&vtop"
alter @vdd[pwl] = [ 0 0 5u $top ]
alter @vpd[pwl] = [ 0 0 1 0 ]
tran 20n 60u
wrdata wakeup_powerup.txt i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2)
+ i(v.xb.xp.xpr.vs3) i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6)
+ i(v.xb.xp.xpr.vs7)
.endc

.end
