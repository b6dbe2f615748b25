* Okabias equilibria testbench: DC solutions of the closed loop

* =============================================================================
* equilibria.spice   Zeros of the loop current, VG swept both ways
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* VGA and VG meet at JOINT, which VJ holds.  Wherever the current in VJ is
* zero the macro would rest there with the loop closed, kick and amplifier
* included.  A state that depends on the path, such as a hysteresis, would
* follow the sweep's direction, so the sweep runs down from VDD and up again.
VDD     vdd    0  {vdd}
VPD     pdin   0  0
VJ      joint  0  {vdd}

XB      vdd 0 pdin joint joint  okabias_bench_split

.control
set wr_singlescale
set wr_vecnames
op
let vtop = v(vdd)
set top = "$&vtop"
save i(vj) i(v.xb.xp.xpr.vs0)

dc vj $top 0 -10m
wrdata equilibria_down.txt i(vj) i(v.xb.xp.xpr.vs0)

dc vj 0 $top 10m
wrdata equilibria_up.txt i(vj) i(v.xb.xp.xpr.vs0)
.endc

.end
