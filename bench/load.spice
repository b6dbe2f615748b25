* Okabias load testbench: pin voltage set by the next stage's mirror

* =============================================================================
* load.spice   Output load mirror at 10 uA, lvt against pfet_01v8
* =============================================================================

.include bench/okabias_fixture.spice

* Each mirror carries the nominal 10 uA from the common supply.  The pfet_01v8
* diode is the widest one tried and is printed for comparison only.
VDD     vdd    0  {vdd}
XLVT    vdd pinlvt okabias_load
ILVT    pinlvt 0  10u
XSTD    far  far  vdd  vdd  sky130_fd_pr__pfet_01v8 W=100 L=1 nf=1
+ ad=29 as=29 pd=202.58 ps=202.58
ISTD    far  0  10u

.control
op
let lvt = v(pinlvt)
let std = v(far)
echo "pin_v = $&lvt"
echo "pfet_pin_v = $&std"
.endc

.end
