* Okabias amp testbench: error amplifier tail margin and offset against supply

* =============================================================================
* amp.spice   Error amplifier headroom and systematic offset
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

VDD     vdd    0  {vdd}
VPD     pdin   0  0

XB      vdd 0 pdin  okabias_bench

* Replica of the tail device XMT, set to its gate and drain voltages after
* the operating point.  The drawn core's devices are renumbered when it is
* extracted, so XMT's own saturation voltage cannot be read by name.  The
* amplifier's inner nets carry the extracted core's flattened names
* (xamp_cs, xamp_biasf), so this testbench runs on the drawn core only.
VRG     rg     0  0
VRD     rd     0  0
XREP    rd     rg  vdd  vdd  sky130_fd_pr__pfet_01v8 W=60 L=2 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(xb.xp.xdut.xcore.xamp_cs) v(xb.xp.xdut.xcore.xamp_biasf)
+ v(xb.xp.xdut.xcore.tapa) v(xb.xp.xdut.xcore.tapb)
+ i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)

* Every operating point is followed by a power-up transient at the same
* supply, whose settled state the post holds the point to.  Gear integration,
* because the trapezoidal rule rings from sample to sample after the start.
option method=gear
let vtop = @vdd[dc]
set top = "$&vtop"

* corner supply
op
let gate = v(xb.xp.xdut.xcore.xamp_biasf)
let drain = v(xb.xp.xdut.xcore.xamp_cs)
alter vrg dc = gate
alter vrd dc = drain
op
let vdsat = abs(@m.xrep.msky130_fd_pr__pfet_01v8[vdsat])
wrdata amp_op.txt vdsat v(vdd) v(xb.xp.xdut.xcore.xamp_cs)
+ v(xb.xp.xdut.xcore.tapa) v(xb.xp.xdut.xcore.tapb)
+ i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
alter @vdd[pwl] = [ 0 0 5u $top ]
tran 20n 60u
wrdata amp_tran.txt v(xb.xp.xdut.xcore.tapa) v(xb.xp.xdut.xcore.tapb)
+ i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)

* low end of the supply range
alter vdd dc = 1.62
op
wrdata amp_op_low.txt v(vdd) v(xb.xp.xdut.xcore.tapa) v(xb.xp.xdut.xcore.tapb)
+ i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
alter @vdd[pwl] = [ 0 0 5u 1.62 ]
tran 20n 60u
wrdata amp_tran_low.txt v(xb.xp.xdut.xcore.tapa) v(xb.xp.xdut.xcore.tapb)
+ i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)

* high end of the supply range
alter vdd dc = 1.98
op
wrdata amp_op_high.txt v(vdd) v(xb.xp.xdut.xcore.tapa) v(xb.xp.xdut.xcore.tapb)
+ i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
alter @vdd[pwl] = [ 0 0 5u 1.98 ]
tran 20n 60u
wrdata amp_tran_high.txt v(xb.xp.xdut.xcore.tapa) v(xb.xp.xdut.xcore.tapb)
+ i(v.xb.xp.xpr.vs0) i(v.xb.xp.xpr.vs1) i(v.xb.xp.xpr.vs2) i(v.xb.xp.xpr.vs3)
+ i(v.xb.xp.xpr.vs4) i(v.xb.xp.xpr.vs5) i(v.xb.xp.xpr.vs6) i(v.xb.xp.xpr.vs7)
.endc

.end
