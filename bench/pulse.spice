* Okabias pulse testbench: short power-down pulses at the operating point

* =============================================================================
* pulse.spice   Recovery from power-down pulses of 5 to 50 ns
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* Power-up by a 5 us supply ramp, then PD pulses of 5, 10, 15, 20 and 50 ns
* at the driver's input, 20 us apart, with 100 ps edges.  Each pulse is
* measured over the 20 us after its release, and its recovery must end in the
* first 16 us of them.
.param e = 100p
VDD     vdd    0  pwl(0 0 5u {vdd})
VPD     pdin   0  pwl(0 0
+  40u 0  {40u+e} {vdd}  {40u+5n} {vdd}  {40u+5n+e} 0
+  60u 0  {60u+e} {vdd}  {60u+10n} {vdd}  {60u+10n+e} 0
+  80u 0  {80u+e} {vdd}  {80u+15n} {vdd}  {80u+15n+e} 0
+ 100u 0 {100u+e} {vdd} {100u+20n} {vdd} {100u+20n+e} 0
+ 120u 0 {120u+e} {vdd} {120u+50n} {vdd} {120u+50n+e} 0)

XB      vdd 0 pdin  okabias_bench

.control
set wr_singlescale
set wr_vecnames
option method=gear
save i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ v(xb.xp.pd) v(vdd)
tran 1n 140u 0 1n
wrdata pulse.txt i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ v(xb.xp.pd) v(vdd)
.endc

.end
