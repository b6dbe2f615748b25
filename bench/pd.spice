* Okabias pd testbench: power-down entry, dwell and exit

* =============================================================================
* pd.spice   Supply current, rails and gate stress in power-down
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* PD rises at 2 us and falls at 25 us, with 1 ns edges at the driver's input.
* Every node is written, because the post checks the rails in power-down and
* the voltage across every gate oxide through both edges.
VDD     vdd    0  {vdd}
VPD     pdin   0  pwl(0 0 2u 0 2.001u {vdd} 25u {vdd} 25.001u 0)

XB      vdd 0 pdin  okabias_bench

.control
set wr_singlescale
set wr_vecnames
option method=gear
save all
tran 10n 35u
wrdata pd.txt all
.endc

.end
