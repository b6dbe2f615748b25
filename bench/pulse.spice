* Okabias pulse testbench: short power-down pulses at the operating point

* =============================================================================
* pulse.spice   Recovery from 20 ns and 50 ns power-down pulses
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* Power-up by a 5 us supply ramp, then PD pulses of 20 ns at 40 us and 50 ns
* at 60 us, with 1 ns edges at the driver's input.  A pulse this short
* reaches the inner rails only in part.
VDD     vdd    0  pwl(0 0 5u {vdd})
VPD     pdin   0  pwl(0 0 40u 0 40.001u {vdd} 40.021u {vdd} 40.022u 0
+ 60u 0 60.001u {vdd} 60.051u {vdd} 60.052u 0)

XB      vdd 0 pdin  okabias_bench

.control
set wr_singlescale
set wr_vecnames
option method=gear
save i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ v(xb.xp.pd) v(vdd)
tran 5n 80u
wrdata pulse.txt i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ v(xb.xp.pd) v(vdd)
.endc

.end
