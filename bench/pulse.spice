* Okabias pulse testbench: short power-down pulses at the operating point

* =============================================================================
* pulse.spice   Recovery from power-down pulses of 5 to 50 ns
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* Power-up by a 5 us supply ramp, then PD pulses of 5, 10, 15, 20 and 50 ns
* at the driver's input, 30 us apart, with 100 ps edges.  A pulse this short
* reaches the inner rails only in part, which leaves the macro half powered
* down.  Each pulse is measured from the 30 us after its release.
.param e = 100p
VDD     vdd    0  pwl(0 0 5u {vdd})
VPD     pdin   0  pwl(0 0
+  40u 0  {40u+e} {vdd}  {40u+5n} {vdd}  {40u+5n+e} 0
+  70u 0  {70u+e} {vdd}  {70u+10n} {vdd}  {70u+10n+e} 0
+ 100u 0 {100u+e} {vdd} {100u+15n} {vdd} {100u+15n+e} 0
+ 130u 0 {130u+e} {vdd} {130u+20n} {vdd} {130u+20n+e} 0
+ 160u 0 {160u+e} {vdd} {160u+50n} {vdd} {160u+50n+e} 0)

XB      vdd 0 pdin  okabias_bench

.control
set wr_singlescale
set wr_vecnames
option method=gear
save i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ v(xb.xp.pd) v(vdd)
tran 1n 190u 0 1n
wrdata pulse.txt i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ v(xb.xp.pd) v(vdd)
.endc

.end
