* =============================================================================
* okabias_fixture.spice   Testbench load and power-down driver
* =============================================================================

* -----------------------------------------------------------------------------
* Output load: routed line and the next stage's mirror
* -----------------------------------------------------------------------------

* Three sections of 200 Ohm and 100 fF in all.  The mirror is an lvt diode
* because a pfet_01v8 diode leaves the pin under 0.5 V at ss, -40 C, 1.62 V.
.subckt okabias_load VDD PIN
RL1   PIN  LN1  66.7
CL1   LN1  0    33.3f
RL2   LN1  LN2  66.7
CL2   LN2  0    33.3f
RL3   LN2  LN3  66.7
CL3   LN3  0    33.3f
XML   LN3  LN3  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                   $ pin near 0.8 V at ss_cold
.ends okabias_load

* -----------------------------------------------------------------------------
* Power-down driver: core logic buffer fed through its own source resistance
* -----------------------------------------------------------------------------

.subckt okabias_pd_driver VDD VSS IN OUT
RSRC  IN   INB  100
XBUF  INB  VSS  VSS  VDD  VDD  OUT  sky130_fd_sc_hd__buf_2
.ends okabias_pd_driver
