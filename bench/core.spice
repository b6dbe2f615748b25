* Okabias core testbench: core current into a reference diode after power-up

* =============================================================================
* core.spice   Drawn core alone, started from a supply ramp
* =============================================================================

.include spice/okabias_core.spice
.include spice/okabias_amp.spice
.include spice/okabias_startup.spice

* The supply ramps from zero, so the core reaches its point through the
* start-up block.  An operating point alone can rest in the dead state.
VDD     vdd    0  pwl(0 0 10u {vdd})
VPD     pd     0  0

* loop closed at VG
XCORE   vdd 0 pdh pdl kick vg vg va iref icas okabias_core
XSTART  vdd 0 pd va vg pdh pdl kick okabias_startup

* diode as the sinks' reference device, and the sinks' cascode bias on ICAS
VIREF   iref   irs    0
XMNR    irs    irs    0      0  sky130_fd_pr__nfet_01v8 W=12 L=5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
XMNB2   icas   icas   nbias  0  sky130_fd_pr__nfet_01v8 W=1.2 L=0.4 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98
XMNB1   nbias  icas   0      0  sky130_fd_pr__nfet_01v8 W=0.5 L=5.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

.control
* Gear integration, as in the dc bench's power-up transient
option method=gear
save i(viref)
tran 20n 60u
meas tran iref_late avg i(viref) from=50u to=60u
meas tran iref_early avg i(viref) from=40u to=50u
let iref = iref_late * 1e6
let drift = 100 * abs(iref_late - iref_early) / iref_late
echo "iref_ua = $&iref"
echo "iref_drift_pct = $&drift"
.endc

.end
