* Okabias amp testbench: error amplifier tail margin and offset against supply

* =============================================================================
* amp.spice   Error amplifier headroom and systematic offset
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

VDD     vdd    0  {vdd}
VPD     pdin   0  0

XB      vdd 0 pdin  okabias_bench

.control
op
let vsd    = v(vdd) - v(xb.xp.xdut.xcore.xamp.cs)
let vdsat  = abs(@m.xb.xp.xdut.xcore.xamp.xmt.msky130_fd_pr__pfet_01v8[vdsat])
let margin = vsd - vdsat
let vos    = 1000 * (v(xb.xp.xdut.xcore.tapb) - v(xb.xp.xdut.xcore.tapa))
echo "tail_margin_v = $&margin"
echo "vos_mv = $&vos"

* input difference at both ends of the supply range
alter vdd dc = 1.62
op
let vos_low = 1000 * (v(xb.xp.xdut.xcore.tapb) - v(xb.xp.xdut.xcore.tapa))
set low = "$&vos_low"
alter vdd dc = 1.98
op
let vos_high = 1000 * (v(xb.xp.xdut.xcore.tapb) - v(xb.xp.xdut.xcore.tapa))
let slope = abs(vos_high - $low) / 0.36
echo "vos_slope_mv_per_v = $&slope"
.endc

.end
