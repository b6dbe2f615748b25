* Okabias pin testbench: output pin capacitance

* =============================================================================
* pin.spice   Capacitance seen into IOUT0 at its operating point
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* IOUT0 is held at 0.8 V by a source with a unit AC part, and the other
* outputs keep their loads.  The imaginary part of the pin current at 10 to
* 100 MHz gives the capacitance, at 10 MHz and at 100 MHz.
VDD     vdd    0  {vdd}
VPD     pd     0  0
VPIN    pin    0  dc 0.8 ac 1
VP0     p0     pin 0

XDUT    vdd 0 pd p0 p1 p2 p3 p4 p5 p6 p7  okabias
XLD     vdd p1 p2 p3 p4 p5 p6 p7 p7  okabias_loads

.control
op
let idc = -i(vp0) * 1e6
echo "iout0_ua = $&idc"
ac lin 3 10meg 100meg
let cpin = imag(i(vp0)) / (2 * 3.14159265 * frequency) * -1e15
let clow = cpin[0]
let chigh = cpin[2]
echo "pin_10meg_ff = $&clow"
echo "pin_100meg_ff = $&chigh"
.endc

.end
