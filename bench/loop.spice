* Okabias loop testbench: error amplifier loop gain by double injection

* =============================================================================
* loop.spice   Loop gain between VGA and VG, loop closed at DC
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* The two copies share the operating point.  In the first a series source
* sets VG = VGA + vz.  In the second VGA and VG meet at a junction fed by an
* AC current, with sense sources on each side.  The amplifier drives its real
* load in both, since nothing is removed from VG.
VDD     vdd    0  {vdd}
VPD     pdin   0  0

XV      vdd 0 pdin vgav vgv  okabias_bench_split
VZ      vgv  vgav  dc 0 ac 1

XI      vdd 0 pdin vgai vgi  okabias_bench_split
VX      vgai junction  0
VY      junction vgi   0
IZ      0 junction  dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1 1g
wrdata loop.txt v(vgav) v(vgv) i(vx) i(vy)
.endc

.end
