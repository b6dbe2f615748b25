* Okabias loop_plain testbench: loop gain with a plain break, for comparison

* =============================================================================
* loop_plain.spice   Loop gain with the amplifier output left unloaded
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* The inductor closes the loop at DC only, and the AC source drives VG
* through the capacitor, so VGA drives nothing.  This is the break that the
* loop testbench must not use; it is kept to show how far it overstates the
* phase margin.
VDD     vdd    0  {vdd}
VPD     pdin   0  0

XV      vdd 0 pdin vga vg  okabias_bench_split
LB      vga vg  1e6
CB      vg  inj 1
VZ      inj 0   dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1 1g
wrdata loop_plain.txt v(vga) v(vg)
.endc

.end
