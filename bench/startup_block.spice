okabias_startup block testbench
* =============================================================================
* startup_block.spice   Start-up and power-down block over supply events
* =============================================================================

.include spice/okabias_startup.spice
.include spice/okabias_core.spice
.include spice/okabias_amp.spice
.include bench/okabias_fixture.spice

* -----------------------------------------------------------------------------
* Stimulus
* -----------------------------------------------------------------------------

.param v0=0 t1=1m v1=1 t2=2m v2=1 t3=3m v3=1 t4=4m v4=1 t5=5m v5=1
.param w1=0 w2=0 w3=0 w4=0 w5=0
.param p0=0 s1=1 p1=0 s2=2 p2=0 s3=3 p3=0
.param vgic=0

* Supply levels are a fraction of vdd plus a fixed part, so that one set of
* points serves every corner.
VSUP  VDD   0  PWL(0 {v0*vdd} {t1} {v1*vdd+w1} {t2} {v2*vdd+w2} {t3} {v3*vdd+w3} {t4} {v4*vdd+w4}
+                  {t5} {v5*vdd+w5})
VPDIN PDIN  0  PWL(0 {p0*vdd} {s1} {p0*vdd} {s1+2e-9} {p1*vdd} {s2} {p1*vdd} {s2+2e-9} {p2*vdd}
+                  {s3} {p2*vdd} {s3+2e-9} {p3*vdd})

* -----------------------------------------------------------------------------
* Block under test and its core
* -----------------------------------------------------------------------------

VMEAS VDD   VDDS 0
XDRV  VDD   0    PDIN PD okabias_pd_driver
XSU   VDDS  0    PD   VA   VG   PDH  PDL  KICK okabias_startup
XCORE VDD   0    PDH  PDL  KICK VG   VG   VA   IREF ICAS okabias_core

* loads of the other blocks
CPDH  PDH   0    0.2p
CPDL  PDL   0    0.2p
VIREF IREF  IRS  0
XMNR  IRS   IRS  0    0    sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC  ICAS  ICAS 0    0    sky130_fd_pr__nfet_01v8 W=1 L=16 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* probe for the held low-current state
VPRB  VDDP  0    {vdd}
XMPP  PG    PG   VDDP VDDP sky130_fd_pr__pfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
IPRB  PG    0    5u

.ic v(VG)={vgic}

* -----------------------------------------------------------------------------
* Cases
* -----------------------------------------------------------------------------

.control
save i(VIREF) i(VMEAS) v(PD) v(PDH) v(PDL) v(PG)

* -----------------------------------------------------------------------------
* Wake-up from power-down and running supply current
* -----------------------------------------------------------------------------

alterparam v0=0
alterparam t1=1u
alterparam v1=1
alterparam w1=0
alterparam t2=2u
alterparam v2=1
alterparam w2=0
alterparam t3=3u
alterparam v3=1
alterparam w3=0
alterparam t4=4u
alterparam v4=1
alterparam w4=0
alterparam t5=5u
alterparam v5=1
alterparam w5=0
alterparam p0=1
alterparam s1=10u
alterparam p1=0
alterparam s2=40u
alterparam p2=0
alterparam s3=41u
alterparam p3=0
alterparam vgic=0
reset
tran 10n 30u 0 20n
let n     = length(time) - 1
let ifin  = i(VIREF)[n]
let err   = abs(i(VIREF) - ifin) / ifin
let vhalf = 0.5 * vecmax(v(PD))
meas tran trel when v(PD)=$&vhalf fall=last
meas tran tset when err=0.01 cross=last
let wake  = (tset - trel) * 1e6
meas tran iddrun avg i(VMEAS) from=25u to=30u
let idd   = iddrun * 1e6
meas tran iddpd avg i(VMEAS) from=5u to=9.9u
let ipd   = iddpd * 1e9
let v10   = 0.2 * vhalf
let v90   = 1.8 * vhalf
meas tran tpdl trig v(PDL) val=$&v10 rise=last targ v(PDL) val=$&v90 rise=last
meas tran tpdh trig v(PDH) val=$&v90 fall=last targ v(PDH) val=$&v10 fall=last
let edge  = tpdl * 1e9
if tpdh > tpdl
  let edge = tpdh * 1e9
end
echo "startup.wake_us = $&wake"
echo "startup.idd_run_ua = $&idd"
echo "startup.ipd_na = $&ipd"
echo "startup.pd_edge_ns = $&edge"

* -----------------------------------------------------------------------------
* Supply ramps, power-down pulse, dip and held state
* -----------------------------------------------------------------------------

* slow ramp
alterparam v0=0
alterparam t1=1m
alterparam v1=1
alterparam w1=0
alterparam t2=1.01m
alterparam v2=1
alterparam w2=0
alterparam t3=1.02m
alterparam v3=1
alterparam w3=0
alterparam t4=1.03m
alterparam v4=1
alterparam w4=0
alterparam t5=1.04m
alterparam v5=1
alterparam w5=0
alterparam p0=0
alterparam s1=1
alterparam p1=0
alterparam s2=2
alterparam p2=0
alterparam s3=3
alterparam p3=0
alterparam vgic=0
reset
tran 100n 1.2m 0 500n
let n    = length(time) - 1
let iout = i(VIREF)[n] * 1e6
echo "startup.iout_ua = $&iout"

* dwell at 1.2 V
alterparam v0=0
alterparam t1=5u
alterparam v1=0
alterparam w1=1.2
alterparam t2=25u
alterparam v2=0
alterparam w2=1.2
alterparam t3=30u
alterparam v3=1
alterparam w3=0
alterparam t4=31u
alterparam v4=1
alterparam w4=0
alterparam t5=32u
alterparam v5=1
alterparam w5=0
alterparam p0=0
alterparam s1=1
alterparam p1=0
alterparam s2=2
alterparam p2=0
alterparam s3=3
alterparam p3=0
alterparam vgic=0
reset
tran 20n 50u 0 50n
let n    = length(time) - 1
let iout = i(VIREF)[n] * 1e6
echo "startup.iout_ua = $&iout"

* 1 us ramp
alterparam v0=0
alterparam t1=1u
alterparam v1=1
alterparam w1=0
alterparam t2=2u
alterparam v2=1
alterparam w2=0
alterparam t3=3u
alterparam v3=1
alterparam w3=0
alterparam t4=4u
alterparam v4=1
alterparam w4=0
alterparam t5=5u
alterparam v5=1
alterparam w5=0
alterparam p0=0
alterparam s1=1
alterparam p1=0
alterparam s2=2
alterparam p2=0
alterparam s3=3
alterparam p3=0
alterparam vgic=0
reset
tran 10n 20u 0 20n
let n    = length(time) - 1
let iout = i(VIREF)[n] * 1e6
echo "startup.iout_ua = $&iout"

* 20 ns power-down pulse during the kick
alterparam v0=0
alterparam t1=1u
alterparam v1=1
alterparam w1=0
alterparam t2=2u
alterparam v2=1
alterparam w2=0
alterparam t3=3u
alterparam v3=1
alterparam w3=0
alterparam t4=4u
alterparam v4=1
alterparam w4=0
alterparam t5=5u
alterparam v5=1
alterparam w5=0
alterparam p0=1
alterparam s1=10u
alterparam p1=0
alterparam s2=10.3u
alterparam p2=1
alterparam s3=10.32u
alterparam p3=0
alterparam vgic=0
reset
tran 10n 30u 0 10n
let n    = length(time) - 1
let iout = i(VIREF)[n] * 1e6
echo "startup.iout_ua = $&iout"

* dip to 1.1 V
alterparam v0=0
alterparam t1=1u
alterparam v1=0
alterparam w1=1.62
alterparam t2=20u
alterparam v2=0
alterparam w2=1.62
alterparam t3=22u
alterparam v3=0
alterparam w3=1.1
alterparam t4=27u
alterparam v4=0
alterparam w4=1.1
alterparam t5=29u
alterparam v5=0
alterparam w5=1.62
alterparam p0=0
alterparam s1=1
alterparam p1=0
alterparam s2=2
alterparam p2=0
alterparam s3=3
alterparam p3=0
alterparam vgic=0
reset
tran 20n 50u 0 20n
let n    = length(time) - 1
let iout = i(VIREF)[n] * 1e6
echo "startup.iout_ua = $&iout"

* held low-current state, VG from the probe at 5 uA
op
let vghold = v(PG)
set vgh = $&vghold
* held
alterparam v0=1
alterparam t1=1u
alterparam v1=1
alterparam w1=0
alterparam t2=2u
alterparam v2=1
alterparam w2=0
alterparam t3=3u
alterparam v3=1
alterparam w3=0
alterparam t4=4u
alterparam v4=1
alterparam w4=0
alterparam t5=5u
alterparam v5=1
alterparam w5=0
alterparam p0=0
alterparam s1=1
alterparam p1=0
alterparam s2=2
alterparam p2=0
alterparam s3=3
alterparam p3=0
alterparam vgic=$vgh
reset
tran 10n 30u 0 20n
let n    = length(time) - 1
let iout = i(VIREF)[n] * 1e6
let istart = i(VIREF)[0] * 1e6
echo "held case starts at $&istart uA"
echo "startup.iout_ua = $&iout"

* -----------------------------------------------------------------------------
* Slow ramp and held state again with gmin at 1e-15
* -----------------------------------------------------------------------------

* slow ramp, low gmin
alterparam v0=0
alterparam t1=1m
alterparam v1=1
alterparam w1=0
alterparam t2=1.01m
alterparam v2=1
alterparam w2=0
alterparam t3=1.02m
alterparam v3=1
alterparam w3=0
alterparam t4=1.03m
alterparam v4=1
alterparam w4=0
alterparam t5=1.04m
alterparam v5=1
alterparam w5=0
alterparam p0=0
alterparam s1=1
alterparam p1=0
alterparam s2=2
alterparam p2=0
alterparam s3=3
alterparam p3=0
alterparam vgic=0
reset
option gmin=1e-15
tran 100n 1.2m 0 500n
let n    = length(time) - 1
let iout = i(VIREF)[n] * 1e6
echo "startup.iout_ua = $&iout"

* held, low gmin
alterparam v0=1
alterparam t1=1u
alterparam v1=1
alterparam w1=0
alterparam t2=2u
alterparam v2=1
alterparam w2=0
alterparam t3=3u
alterparam v3=1
alterparam w3=0
alterparam t4=4u
alterparam v4=1
alterparam w4=0
alterparam t5=5u
alterparam v5=1
alterparam w5=0
alterparam p0=0
alterparam s1=1
alterparam p1=0
alterparam s2=2
alterparam p2=0
alterparam s3=3
alterparam p3=0
alterparam vgic=$vgh
reset
option gmin=1e-15
tran 10n 30u 0 20n
let n    = length(time) - 1
let iout = i(VIREF)[n] * 1e6
let istart = i(VIREF)[0] * 1e6
echo "held case starts at $&istart uA"
echo "startup.iout_ua = $&iout"

.endc

.end
