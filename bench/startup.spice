* Okabias startup testbench: start-up from ramps, dips, pulses and held states

* =============================================================================
* startup.spice   Start-up cases, one macro per case
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* -----------------------------------------------------------------------------
* Cases
* -----------------------------------------------------------------------------

* slow ramp with power-down released
V1      s1     0  pwl(0 0 400u {vdd})
XB1     s1 0 pdlow  okabias_bench

* ramp that dwells at 1.2 V, where the amplifier cannot yet regulate
V2      s2     0  pwl(0 0 10u 1.2 30u 1.2 40u {vdd})
XB2     s2 0 pdlow  okabias_bench

* 1 us ramp
V3      s3     0  pwl(0 0 1u {vdd})
XB3     s3 0 pdlow  okabias_bench

* release from power-down at 5 us, then a 20 ns power-down pulse during the kick
V4      s4     0  {vdd}
VPD4    pd4    0  pwl(0 {vdd} 5u {vdd} 5.001u 0 5.3u 0 5.301u {vdd} 5.32u {vdd}
+ 5.321u 0)
XB4     s4 0 pd4  okabias_bench

* supply dip to 1.1 V and back
V5      s5     0  pwl(0 {vdd} 100u {vdd} 102u 1.1 107u 1.1 109u {vdd})
XB5     s5 0 pdlow  okabias_bench

* VG held where the branches carry about 5 uA, released at 1 us.  The hold
* level is the gate of a copy of the core's PMOS source carrying 5 uA.
V6      s6     0  {vdd}
XMH     hold hold s6 s6 sky130_fd_pr__pfet_01v8 W=60 L=2 nf=1
+ ad=17.4 as=17.4 pd=120.58 ps=120.58
IH      hold   0  5u
EH      holdlo 0  hold 0  1
VCTL    ctl    0  dc 1 pwl(0 1 1u 1 1.001u 0)
S6      vg6 holdlo ctl 0  swhold
XB6     s6 0 pdlow vg6 vg6  okabias_bench_split
.model  swhold sw vt=0.5 vh=0.1 ron=10 roff=1e14

VPD     pdlow  0  0

.control
set wr_singlescale
set wr_vecnames

* held operating point
op
wrdata startup_hold.txt i(v.xb6.xp.xpr.vs0) i(v.xb6.xp.xpr.vs1) i(v.xb6.xp.xpr.vs2) i(v.xb6.xp.xpr.vs3)
+ i(v.xb6.xp.xpr.vs4) i(v.xb6.xp.xpr.vs5) i(v.xb6.xp.xpr.vs6) i(v.xb6.xp.xpr.vs7)

save i(v.xb1.xp.xpr.vs0) i(v.xb1.xp.xpr.vs1) i(v.xb1.xp.xpr.vs2) i(v.xb1.xp.xpr.vs3)
+ i(v.xb1.xp.xpr.vs4) i(v.xb1.xp.xpr.vs5) i(v.xb1.xp.xpr.vs6) i(v.xb1.xp.xpr.vs7)
+ i(v.xb2.xp.xpr.vs0) i(v.xb2.xp.xpr.vs1) i(v.xb2.xp.xpr.vs2) i(v.xb2.xp.xpr.vs3)
+ i(v.xb2.xp.xpr.vs4) i(v.xb2.xp.xpr.vs5) i(v.xb2.xp.xpr.vs6) i(v.xb2.xp.xpr.vs7)
+ i(v.xb3.xp.xpr.vs0) i(v.xb3.xp.xpr.vs1) i(v.xb3.xp.xpr.vs2) i(v.xb3.xp.xpr.vs3)
+ i(v.xb3.xp.xpr.vs4) i(v.xb3.xp.xpr.vs5) i(v.xb3.xp.xpr.vs6) i(v.xb3.xp.xpr.vs7)
+ i(v.xb4.xp.xpr.vs0) i(v.xb4.xp.xpr.vs1) i(v.xb4.xp.xpr.vs2) i(v.xb4.xp.xpr.vs3)
+ i(v.xb4.xp.xpr.vs4) i(v.xb4.xp.xpr.vs5) i(v.xb4.xp.xpr.vs6) i(v.xb4.xp.xpr.vs7)
+ i(v.xb5.xp.xpr.vs0) i(v.xb5.xp.xpr.vs1) i(v.xb5.xp.xpr.vs2) i(v.xb5.xp.xpr.vs3)
+ i(v.xb5.xp.xpr.vs4) i(v.xb5.xp.xpr.vs5) i(v.xb5.xp.xpr.vs6) i(v.xb5.xp.xpr.vs7)
+ i(v.xb6.xp.xpr.vs0) i(v.xb6.xp.xpr.vs1) i(v.xb6.xp.xpr.vs2) i(v.xb6.xp.xpr.vs3)
+ i(v.xb6.xp.xpr.vs4) i(v.xb6.xp.xpr.vs5) i(v.xb6.xp.xpr.vs6) i(v.xb6.xp.xpr.vs7)
+ v(xb1.xp.pin0) v(xb1.xp.pin1) v(xb1.xp.pin2) v(xb1.xp.pin3)
+ v(xb1.xp.pin4) v(xb1.xp.pin5) v(xb1.xp.pin6) v(xb1.xp.pin7)
+ v(xb2.xp.pin0) v(xb2.xp.pin1) v(xb2.xp.pin2) v(xb2.xp.pin3)
+ v(xb2.xp.pin4) v(xb2.xp.pin5) v(xb2.xp.pin6) v(xb2.xp.pin7)
+ v(xb3.xp.pin0) v(xb3.xp.pin1) v(xb3.xp.pin2) v(xb3.xp.pin3)
+ v(xb3.xp.pin4) v(xb3.xp.pin5) v(xb3.xp.pin6) v(xb3.xp.pin7)
+ v(xb4.xp.pin0) v(xb4.xp.pin1) v(xb4.xp.pin2) v(xb4.xp.pin3)
+ v(xb4.xp.pin4) v(xb4.xp.pin5) v(xb4.xp.pin6) v(xb4.xp.pin7)
+ v(xb5.xp.pin0) v(xb5.xp.pin1) v(xb5.xp.pin2) v(xb5.xp.pin3)
+ v(xb5.xp.pin4) v(xb5.xp.pin5) v(xb5.xp.pin6) v(xb5.xp.pin7)
+ v(xb6.xp.pin0) v(xb6.xp.pin1) v(xb6.xp.pin2) v(xb6.xp.pin3)
+ v(xb6.xp.pin4) v(xb6.xp.pin5) v(xb6.xp.pin6) v(xb6.xp.pin7)
* Steps of at most 100 ns.  The sources' pwl corners are breakpoints, so the
* edges are still resolved, and 20 ns steps made this the longest testbench.
tran 100n 450u
wrdata startup.txt i(v.xb1.xp.xpr.vs0) i(v.xb1.xp.xpr.vs1) i(v.xb1.xp.xpr.vs2) i(v.xb1.xp.xpr.vs3)
+ i(v.xb1.xp.xpr.vs4) i(v.xb1.xp.xpr.vs5) i(v.xb1.xp.xpr.vs6) i(v.xb1.xp.xpr.vs7)
+ i(v.xb2.xp.xpr.vs0) i(v.xb2.xp.xpr.vs1) i(v.xb2.xp.xpr.vs2) i(v.xb2.xp.xpr.vs3)
+ i(v.xb2.xp.xpr.vs4) i(v.xb2.xp.xpr.vs5) i(v.xb2.xp.xpr.vs6) i(v.xb2.xp.xpr.vs7)
+ i(v.xb3.xp.xpr.vs0) i(v.xb3.xp.xpr.vs1) i(v.xb3.xp.xpr.vs2) i(v.xb3.xp.xpr.vs3)
+ i(v.xb3.xp.xpr.vs4) i(v.xb3.xp.xpr.vs5) i(v.xb3.xp.xpr.vs6) i(v.xb3.xp.xpr.vs7)
+ i(v.xb4.xp.xpr.vs0) i(v.xb4.xp.xpr.vs1) i(v.xb4.xp.xpr.vs2) i(v.xb4.xp.xpr.vs3)
+ i(v.xb4.xp.xpr.vs4) i(v.xb4.xp.xpr.vs5) i(v.xb4.xp.xpr.vs6) i(v.xb4.xp.xpr.vs7)
+ i(v.xb5.xp.xpr.vs0) i(v.xb5.xp.xpr.vs1) i(v.xb5.xp.xpr.vs2) i(v.xb5.xp.xpr.vs3)
+ i(v.xb5.xp.xpr.vs4) i(v.xb5.xp.xpr.vs5) i(v.xb5.xp.xpr.vs6) i(v.xb5.xp.xpr.vs7)
+ i(v.xb6.xp.xpr.vs0) i(v.xb6.xp.xpr.vs1) i(v.xb6.xp.xpr.vs2) i(v.xb6.xp.xpr.vs3)
+ i(v.xb6.xp.xpr.vs4) i(v.xb6.xp.xpr.vs5) i(v.xb6.xp.xpr.vs6) i(v.xb6.xp.xpr.vs7)
+ v(xb1.xp.pin0) v(xb1.xp.pin1) v(xb1.xp.pin2) v(xb1.xp.pin3)
+ v(xb1.xp.pin4) v(xb1.xp.pin5) v(xb1.xp.pin6) v(xb1.xp.pin7)
+ v(xb2.xp.pin0) v(xb2.xp.pin1) v(xb2.xp.pin2) v(xb2.xp.pin3)
+ v(xb2.xp.pin4) v(xb2.xp.pin5) v(xb2.xp.pin6) v(xb2.xp.pin7)
+ v(xb3.xp.pin0) v(xb3.xp.pin1) v(xb3.xp.pin2) v(xb3.xp.pin3)
+ v(xb3.xp.pin4) v(xb3.xp.pin5) v(xb3.xp.pin6) v(xb3.xp.pin7)
+ v(xb4.xp.pin0) v(xb4.xp.pin1) v(xb4.xp.pin2) v(xb4.xp.pin3)
+ v(xb4.xp.pin4) v(xb4.xp.pin5) v(xb4.xp.pin6) v(xb4.xp.pin7)
+ v(xb5.xp.pin0) v(xb5.xp.pin1) v(xb5.xp.pin2) v(xb5.xp.pin3)
+ v(xb5.xp.pin4) v(xb5.xp.pin5) v(xb5.xp.pin6) v(xb5.xp.pin7)
+ v(xb6.xp.pin0) v(xb6.xp.pin1) v(xb6.xp.pin2) v(xb6.xp.pin3)
+ v(xb6.xp.pin4) v(xb6.xp.pin5) v(xb6.xp.pin6) v(xb6.xp.pin7)

* again with gmin far below the default, so no leakage path helps the start
option gmin=1e-15
tran 100n 450u
wrdata startup_gmin.txt i(v.xb1.xp.xpr.vs0) i(v.xb1.xp.xpr.vs1) i(v.xb1.xp.xpr.vs2) i(v.xb1.xp.xpr.vs3)
+ i(v.xb1.xp.xpr.vs4) i(v.xb1.xp.xpr.vs5) i(v.xb1.xp.xpr.vs6) i(v.xb1.xp.xpr.vs7)
+ i(v.xb2.xp.xpr.vs0) i(v.xb2.xp.xpr.vs1) i(v.xb2.xp.xpr.vs2) i(v.xb2.xp.xpr.vs3)
+ i(v.xb2.xp.xpr.vs4) i(v.xb2.xp.xpr.vs5) i(v.xb2.xp.xpr.vs6) i(v.xb2.xp.xpr.vs7)
+ i(v.xb3.xp.xpr.vs0) i(v.xb3.xp.xpr.vs1) i(v.xb3.xp.xpr.vs2) i(v.xb3.xp.xpr.vs3)
+ i(v.xb3.xp.xpr.vs4) i(v.xb3.xp.xpr.vs5) i(v.xb3.xp.xpr.vs6) i(v.xb3.xp.xpr.vs7)
+ i(v.xb4.xp.xpr.vs0) i(v.xb4.xp.xpr.vs1) i(v.xb4.xp.xpr.vs2) i(v.xb4.xp.xpr.vs3)
+ i(v.xb4.xp.xpr.vs4) i(v.xb4.xp.xpr.vs5) i(v.xb4.xp.xpr.vs6) i(v.xb4.xp.xpr.vs7)
+ i(v.xb5.xp.xpr.vs0) i(v.xb5.xp.xpr.vs1) i(v.xb5.xp.xpr.vs2) i(v.xb5.xp.xpr.vs3)
+ i(v.xb5.xp.xpr.vs4) i(v.xb5.xp.xpr.vs5) i(v.xb5.xp.xpr.vs6) i(v.xb5.xp.xpr.vs7)
+ i(v.xb6.xp.xpr.vs0) i(v.xb6.xp.xpr.vs1) i(v.xb6.xp.xpr.vs2) i(v.xb6.xp.xpr.vs3)
+ i(v.xb6.xp.xpr.vs4) i(v.xb6.xp.xpr.vs5) i(v.xb6.xp.xpr.vs6) i(v.xb6.xp.xpr.vs7)
+ v(xb1.xp.pin0) v(xb1.xp.pin1) v(xb1.xp.pin2) v(xb1.xp.pin3)
+ v(xb1.xp.pin4) v(xb1.xp.pin5) v(xb1.xp.pin6) v(xb1.xp.pin7)
+ v(xb2.xp.pin0) v(xb2.xp.pin1) v(xb2.xp.pin2) v(xb2.xp.pin3)
+ v(xb2.xp.pin4) v(xb2.xp.pin5) v(xb2.xp.pin6) v(xb2.xp.pin7)
+ v(xb3.xp.pin0) v(xb3.xp.pin1) v(xb3.xp.pin2) v(xb3.xp.pin3)
+ v(xb3.xp.pin4) v(xb3.xp.pin5) v(xb3.xp.pin6) v(xb3.xp.pin7)
+ v(xb4.xp.pin0) v(xb4.xp.pin1) v(xb4.xp.pin2) v(xb4.xp.pin3)
+ v(xb4.xp.pin4) v(xb4.xp.pin5) v(xb4.xp.pin6) v(xb4.xp.pin7)
+ v(xb5.xp.pin0) v(xb5.xp.pin1) v(xb5.xp.pin2) v(xb5.xp.pin3)
+ v(xb5.xp.pin4) v(xb5.xp.pin5) v(xb5.xp.pin6) v(xb5.xp.pin7)
+ v(xb6.xp.pin0) v(xb6.xp.pin1) v(xb6.xp.pin2) v(xb6.xp.pin3)
+ v(xb6.xp.pin4) v(xb6.xp.pin5) v(xb6.xp.pin6) v(xb6.xp.pin7)
.endc

.end
