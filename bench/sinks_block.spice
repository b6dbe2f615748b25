okabias_sinks block testbench
* =============================================================================
* sinks_block.spice   Sink block fed by bench PMOS mirrors
* =============================================================================

.include spice/okabias_sinks.spice
.include bench/okabias_fixture.spice

* -----------------------------------------------------------------------------
* Supply and power-down
* -----------------------------------------------------------------------------

* The AC source on the common supply serves the supply-sensitivity run only.
VDD    vdd   0     dc {vdd} ac 1
VMEAS  vdd   vddm  0

VPD    pd    0     dc 0 PWL(0 0 3u 0 3.002u {vdd} 6u {vdd} 6.002u 0)
VPDB   pdb   0     dc {vdd} PWL(0 {vdd} 3u {vdd} 3.002u 0 6u 0 6.002u {vdd})
XDRVH  vdd 0 pd  pdh  okabias_pd_driver
XDRVL  vdd 0 pdb pdl  okabias_pd_driver

* -----------------------------------------------------------------------------
* Bench reference mirrors
* -----------------------------------------------------------------------------

* The reference drops to zero in power-down and steps back on 1 us after the
* release. ICAS is a quarter-width copy on the same gate, as in the core.
IBREF  gref  0     dc 10u PWL(0 10u 3u 10u 3.002u 0 7u 0 7.002u 10u)
XMPG   gref  gref  vdd   vdd   sky130_fd_pr__pfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMPU   gref  pdl   vdd   vdd   sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* Loaded block
* -----------------------------------------------------------------------------

XMPR1  iref1 gref  vddm  vddm  sky130_fd_pr__pfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMPC1  icas1 gref  vddm  vddm  sky130_fd_pr__pfet_01v8 W=15 L=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
VSR1   iref1 iref1s 0
XDUT   vddm 0 pdh pdl iref1s icas1 p0 p1 p2 p3 p4 p5 p6 p7 okabias_sinks
VS0    q0    p0    0
VS1    q1    p1    0
VS2    q2    p2    0
VS3    q3    p3    0
VS4    q4    p4    0
VS5    q5    p5    0
VS6    q6    p6    0
VS7    q7    p7    0
XLD0   vdd   q0  okabias_load
XLD1   vdd   q1  okabias_load
XLD2   vdd   q2  okabias_load
XLD3   vdd   q3  okabias_load
XLD4   vdd   q4  okabias_load
XLD5   vdd   q5  okabias_load
XLD6   vdd   q6  okabias_load
XLD7   vdd   q7  okabias_load

* -----------------------------------------------------------------------------
* Swept block
* -----------------------------------------------------------------------------

* Every line end of this copy is driven from VSW through the line's 200 Ohm,
* so each pin sits 2 mV below VSW.
XMPR2  iref2 gref  vdd   vdd   sky130_fd_pr__pfet_01v8 W=60 L=2 nf=4 ad=8.7 as=13.05 pd=61.16 ps=91.74
XMPC2  icas2 gref  vdd   vdd   sky130_fd_pr__pfet_01v8 W=15 L=2 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
VSREF  iref2 iref2s 0
XSW    vdd 0 pdh pdl iref2s icas2 s0 s1 s2 s3 s4 s5 s6 s7 okabias_sinks
VSW    sw    0     dc 1 ac 0
RSW0   sw    u0    200
RSW1   sw    u1    200
RSW2   sw    u2    200
RSW3   sw    u3    200
RSW4   sw    u4    200
RSW5   sw    u5    200
RSW6   sw    u6    200
RSW7   sw    u7    200
VT0    u0    s0    0
VT1    u1    s1    0
VT2    u2    s2    0
VT3    u3    s3    0
VT4    u4    s4    0
VT5    u5    s5    0
VT6    u6    s6    0
VT7    u7    s7    0

* -----------------------------------------------------------------------------
* Block with ideal bias currents
* -----------------------------------------------------------------------------

IRF3   vdd   iref3 dc 10u
ICS3   vdd   icas3 dc 2.5u
XAC    vdd 0 pdh pdl iref3 icas3 a0 a1 a2 a3 a4 a5 a6 a7 okabias_sinks
VA0    b0    a0    0
XLA0   vdd   b0    okabias_load
XLA1   vdd   a1    okabias_load
XLA2   vdd   a2    okabias_load
XLA3   vdd   a3    okabias_load
XLA4   vdd   a4    okabias_load
XLA5   vdd   a5    okabias_load
XLA6   vdd   a6    okabias_load
XLA7   vdd   a7    okabias_load

.csparam vddc = {vdd}

.control

* -----------------------------------------------------------------------------
* Power-down, wake-up and loaded operating point
* -----------------------------------------------------------------------------

save i(vmeas) i(vsr1) iref1s icas1 p0 p1 p2 p3 p4 p5 p6 p7 i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6) i(vs7)
tran 1n 12u 0 5n

let isup = i(vmeas) + i(vs0) + i(vs1) + i(vs2) + i(vs3) + i(vs4) + i(vs5) + i(vs6) + i(vs7)
meas tran ipd avg isup from=5u to=6u
let ipdn = ipd*1e9
echo "sinks.ipd_na = $&ipdn"
meas tran vgnpd avg v(iref1s) from=5u to=6u
meas tran vcaspd avg v(icas1) from=5u to=6u
let vgnpdm = vgnpd*1e3
let vcaspdm = vcaspd*1e3
echo "sinks.vgn_pd_mv = $&vgnpdm"
echo "sinks.vcas_pd_mv = $&vcaspdm"

let nend = length(time) - 1
let io0 = i(vs0)[nend]
let io1 = i(vs1)[nend]
let io2 = i(vs2)[nend]
let io3 = i(vs3)[nend]
let io4 = i(vs4)[nend]
let io5 = i(vs5)[nend]
let io6 = i(vs6)[nend]
let io7 = i(vs7)[nend]
let total = io0 + io1 + io2 + io3 + io4 + io5 + io6 + io7
let mean8 = total/8
let iu = io0*1e6
echo "sinks.iout_ua = $&iu"
let iu = io1*1e6
echo "sinks.iout_ua = $&iu"
let iu = io2*1e6
echo "sinks.iout_ua = $&iu"
let iu = io3*1e6
echo "sinks.iout_ua = $&iu"
let iu = io4*1e6
echo "sinks.iout_ua = $&iu"
let iu = io5*1e6
echo "sinks.iout_ua = $&iu"
let iu = io6*1e6
echo "sinks.iout_ua = $&iu"
let iu = io7*1e6
echo "sinks.iout_ua = $&iu"
let dev = (io0/mean8 - 1)*100
echo "sinks.dev0_pct = $&dev"
let dev = (io1/mean8 - 1)*100
echo "sinks.dev1_pct = $&dev"
let dev = (io2/mean8 - 1)*100
echo "sinks.dev2_pct = $&dev"
let dev = (io3/mean8 - 1)*100
echo "sinks.dev3_pct = $&dev"
let dev = (io4/mean8 - 1)*100
echo "sinks.dev4_pct = $&dev"
let dev = (io5/mean8 - 1)*100
echo "sinks.dev5_pct = $&dev"
let dev = (io6/mean8 - 1)*100
echo "sinks.dev6_pct = $&dev"
let dev = (io7/mean8 - 1)*100
echo "sinks.dev7_pct = $&dev"

let vmin = p0[nend]
let vmin = (vmin + p1[nend] - abs(vmin - p1[nend]))/2
let vmin = (vmin + p2[nend] - abs(vmin - p2[nend]))/2
let vmin = (vmin + p3[nend] - abs(vmin - p3[nend]))/2
let vmin = (vmin + p4[nend] - abs(vmin - p4[nend]))/2
let vmin = (vmin + p5[nend] - abs(vmin - p5[nend]))/2
let vmin = (vmin + p6[nend] - abs(vmin - p6[nend]))/2
let vmin = (vmin + p7[nend] - abs(vmin - p7[nend]))/2
echo "sinks.vpin_v = $&vmin"

* Last time any output lies outside 1% of its final value, from the step at 7 us.
let late = 0*time
let late = late + (abs(i(vs0)/io0 - 1) gt 0.01)
let late = late + (abs(i(vs1)/io1 - 1) gt 0.01)
let late = late + (abs(i(vs2)/io2 - 1) gt 0.01)
let late = late + (abs(i(vs3)/io3 - 1) gt 0.01)
let late = late + (abs(i(vs4)/io4 - 1) gt 0.01)
let late = late + (abs(i(vs5)/io5 - 1) gt 0.01)
let late = late + (abs(i(vs6)/io6 - 1) gt 0.01)
let late = late + (abs(i(vs7)/io7 - 1) gt 0.01)
let tout = (late gt 0)*time
let settle = (vecmax(tout) - 7u)*1e6
echo "sinks.settle_us = $&settle"
let ir1 = i(vsr1)[nend]
let rlate = (abs(i(vsr1)/ir1 - 1) gt 0.01)*time
let biasd = (vecmax(rlate) - 7u)*1e6
echo "sinks.iref_settle_us = $&biasd"

* -----------------------------------------------------------------------------
* Compliance sweep
* -----------------------------------------------------------------------------

save i(vsref) i(vt0) i(vt1) i(vt2) i(vt3) i(vt4) i(vt5) i(vt6) i(vt7)
dc VSW 0.5 $&vddc 0.01
let err = 0*i(vsref)
let dk = abs(i(vt0)/i(vsref) - 1)
let err = (err + dk + abs(err - dk))/2
let dk = abs(i(vt1)/i(vsref) - 1)
let err = (err + dk + abs(err - dk))/2
let dk = abs(i(vt2)/i(vsref) - 1)
let err = (err + dk + abs(err - dk))/2
let dk = abs(i(vt3)/i(vsref) - 1)
let err = (err + dk + abs(err - dk))/2
let dk = abs(i(vt4)/i(vsref) - 1)
let err = (err + dk + abs(err - dk))/2
let dk = abs(i(vt5)/i(vsref) - 1)
let err = (err + dk + abs(err - dk))/2
let dk = abs(i(vt6)/i(vsref) - 1)
let err = (err + dk + abs(err - dk))/2
let dk = abs(i(vt7)/i(vsref) - 1)
let err = (err + dk + abs(err - dk))/2
let errp = vecmax(err)*100
echo "sinks.err_pct = $&errp"

* -----------------------------------------------------------------------------
* Supply sensitivity
* -----------------------------------------------------------------------------

save i(va0)
op
let idc = i(va0)
set idcv = "$&idc"
ac dec 20 1 1g
let sens = db(i(va0)*vddc/$idcv)
meas ac psrlf max sens from=1 to=100k
meas ac psrhf find sens at=100meg
echo "sinks.psrr_lf_db = $&psrlf"
echo "sinks.psrr_hf_db = $&psrhf"

* -----------------------------------------------------------------------------
* Pin capacitance
* -----------------------------------------------------------------------------

alter @vdd[acmag] = 0
alter @vsw[acmag] = 1
save i(vt0)
ac lin 1 100meg 100meg
let cpin = imag(i(vt0))/(2*pi*100meg)*1e15
echo "sinks.cpin_ff = $&cpin"

.endc

.end
