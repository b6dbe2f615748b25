* Okabias dc testbench: output currents over the compliance range

* =============================================================================
* dc.spice   Output current from 0.5 V to the supply
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* The supply is flat for the operating point and ramps from zero in the
* transient, so the settled point is reached through the start-up rather than
* assumed.  A source written as dc with a ramping pwl handed ngspice's
* fallback operating point a supply of 0 V.
VDD     vdd    0  pwl(0 {vdd} 1 {vdd})
VPD     pdin   0  0

* The compliance sweep is a slow ramp inside the settled transient.  A dc
* sweep re-solves its first point on its own, and at ss, -40 C, 1.62 V gmin
* stepping found a false point of 32 uA there.  At 37 V/ms the line
* capacitance passes under 4 nA.
VFORCE  force  0  pwl(0 0.5 50u 0.5 90u {vdd})

XB      vdd 0 pdin        okabias_bench
XF      vdd 0 pdin force  okabias_bench_forced

.control
set wr_singlescale
set wr_vecnames

* loaded operating point
op
let vtop = v(vdd)
set top = "$&vtop"
wrdata dc_op.txt i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ v(xb.xp.pin0) v(xb.xp.pin1) v(xb.xp.pin2) v(xb.xp.pin3)
+ v(xb.xp.pin4) v(xb.xp.pin5) v(xb.xp.pin6) v(xb.xp.pin7) v(vdd)

* settled transient from power-up.  Gear integration, because the
* trapezoidal rule leaves a sample-to-sample ringing of about 0.1% after the
* start that would pass for an unsettled output.
option method=gear
alter @vdd[pwl] = [ 0 0 5u $top ]
save i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ i(v.xf.xp.xpr.vs0) i(v.xf.xp.xpr.vs1) i(v.xf.xp.xpr.vs2) i(v.xf.xp.xpr.vs3)
+ i(v.xf.xp.xpr.vs4) i(v.xf.xp.xpr.vs5) i(v.xf.xp.xpr.vs6) i(v.xf.xp.xpr.vs7) v(force)
tran 20n 90u
wrdata dc_tran.txt i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
+ i(v.xf.xp.xpr.vs0) i(v.xf.xp.xpr.vs1) i(v.xf.xp.xpr.vs2) i(v.xf.xp.xpr.vs3)
+ i(v.xf.xp.xpr.vs4) i(v.xf.xp.xpr.vs5) i(v.xf.xp.xpr.vs6) i(v.xf.xp.xpr.vs7) v(force)
.endc

.end
