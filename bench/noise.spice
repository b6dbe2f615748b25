* Okabias noise testbench: output current noise at 10 kHz

* =============================================================================
* noise.spice   Output current noise from .noise
* =============================================================================

.include spice/okabias.spice
.include bench/okabias_fixture.spice

* HNk turns output k's current into a voltage at 1 V/A for .noise
VDD     vdd    0  dc {vdd} ac 1
VPD     pdin   0  0

XP      vdd 0 pdin out0 out1 out2 out3 out4 out5 out6 out7  okabias_probed
XLD     vdd ld0 ld1 ld2 ld3 ld4 ld5 ld6 ld7  okabias_loads
VN0     ld0 out0 0
VN1     ld1 out1 0
VN2     ld2 out2 0
VN3     ld3 out3 0
VN4     ld4 out4 0
VN5     ld5 out5 0
VN6     ld6 out6 0
VN7     ld7 out7 0
HN0     n0 0 VN0 1
HN1     n1 0 VN1 1
HN2     n2 0 VN2 1
HN3     n3 0 VN3 1
HN4     n4 0 VN4 1
HN5     n5 0 VN5 1
HN6     n6 0 VN6 1
HN7     n7 0 VN7 1

.control
set wr_singlescale
set wr_vecnames

* output 0 with its contributions by device
noise v(n0) vdd dec 1 10k 10k 1
wrdata noise_devices.txt all

* spectrum of output 0 for the datasheet
* The analysis leaves its integrated plot current; the spectrum is the one before.
noise v(n0) vdd dec 10 10 100meg
setplot previous
wrdata noise_spectrum.txt onoise_spectrum
setplot const

foreach k 1 2 3 4 5 6 7
  noise v(n$k) vdd dec 1 10k 10k
  let density = onoise_spectrum * 1e12
  echo "in_pa = $&density"
end
.endc

.end
