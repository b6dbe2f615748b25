* Okabias pd testbench: supply current and gate levels in power-down

* =============================================================================
* pd.spice   Entry into power-down from operation
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* PD rises at 2 us with a 1 ns edge; the current is averaged late in the run
VDD     vdd    0  {vdd}
VPD     pdin   0  pwl(0 0 2u 0 2.001u {vdd})

XB      vdd 0 pdin  okabias_bench

.control
set wr_singlescale
set wr_vecnames
save i(v.xb.xp.vsm) v(vdd)
+ v(xb.xp.xdut.vg) v(xb.xp.xdut.va) v(xb.xp.xdut.pdh) v(xb.xp.xdut.pdl)
+ v(xb.xp.xdut.iref) v(xb.xp.xdut.icas)
+ i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
tran 20n 40u
wrdata pd.txt i(v.xb.xp.vsm) v(vdd)
+ v(xb.xp.xdut.vg) v(xb.xp.xdut.va) v(xb.xp.xdut.pdh) v(xb.xp.xdut.pdl)
+ v(xb.xp.xdut.iref) v(xb.xp.xdut.icas)
+ i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
.endc

.end
