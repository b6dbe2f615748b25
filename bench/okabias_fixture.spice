* =============================================================================
* okabias_fixture.spice   Testbench load and power-down driver
* =============================================================================

* -----------------------------------------------------------------------------
* Output load: routed line and the next stage's mirror
* -----------------------------------------------------------------------------

* Three sections of 200 Ohm and 100 fF in all
.subckt okabias_line NEAR FAR
RL1   NEAR LN1  66.7
CL1   LN1  0    33.3f
RL2   LN1  LN2  66.7
CL2   LN2  0    33.3f
RL3   LN2  FAR  66.7
CL3   FAR  0    33.3f
.ends okabias_line

* The mirror is an lvt diode because a pfet_01v8 diode leaves the pin under
* 0.5 V at ss, -40 C, 1.62 V.
.subckt okabias_load VDD PIN
XLINE PIN  FAR  okabias_line
XML   FAR  FAR  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1
+ ad=2.9 as=2.9 pd=20.58 ps=20.58                   $ pin near 0.8 V at ss_cold
.ends okabias_load

* -----------------------------------------------------------------------------
* Power-down driver: core logic buffer fed through its own source resistance
* -----------------------------------------------------------------------------

.subckt okabias_pd_driver VDD VSS IN OUT
RSRC  IN   INB  100
XBUF  INB  VSS  VSS  VDD  VDD  OUT  sky130_fd_sc_hd__buf_2
.ends okabias_pd_driver

* -----------------------------------------------------------------------------
* Macro with its driver and current probes
* -----------------------------------------------------------------------------

* The top level with VGA and VG brought out, for loop breaks and held states
.subckt okabias_split VDD VSS PD VGA VG IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5
+ IOUT6 IOUT7
XCORE   VDD VSS PDH PDL KICK VGA VG VA IREF ICAS okabias_core
XSTART  VDD VSS PD VA VG PDH PDL KICK okabias_startup
XSINKS  VDD VSS PDH PDL IREF ICAS IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6
+ IOUT7 okabias_sinks
.ends okabias_split

* VSk carries output k's current into pin PINk
.subckt okabias_probes PIN0 PIN1 PIN2 PIN3 PIN4 PIN5 PIN6 PIN7 OUT0 OUT1 OUT2
+ OUT3 OUT4 OUT5 OUT6 OUT7
VS0   OUT0 PIN0 0
VS1   OUT1 PIN1 0
VS2   OUT2 PIN2 0
VS3   OUT3 PIN3 0
VS4   OUT4 PIN4 0
VS5   OUT5 PIN5 0
VS6   OUT6 PIN6 0
VS7   OUT7 PIN7 0
.ends okabias_probes

* VSM carries the macro's own supply current.  The driver is fed from SUPPLY,
* outside VSM.
.subckt okabias_probed SUPPLY VSS PDIN OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
VSM   SUPPLY VDDM  0
XPD   SUPPLY VSS   PDIN PD okabias_pd_driver
XDUT  VDDM   VSS   PD PIN0 PIN1 PIN2 PIN3 PIN4 PIN5 PIN6 PIN7 okabias
XPR   PIN0 PIN1 PIN2 PIN3 PIN4 PIN5 PIN6 PIN7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5
+ OUT6 OUT7 okabias_probes
.ends okabias_probed

.subckt okabias_probed_split SUPPLY VSS PDIN VGA VG OUT0 OUT1 OUT2 OUT3 OUT4
+ OUT5 OUT6 OUT7
VSM   SUPPLY VDDM  0
XPD   SUPPLY VSS   PDIN PD okabias_pd_driver
XDUT  VDDM   VSS   PD VGA VG PIN0 PIN1 PIN2 PIN3 PIN4 PIN5 PIN6 PIN7
+ okabias_split
XPR   PIN0 PIN1 PIN2 PIN3 PIN4 PIN5 PIN6 PIN7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5
+ OUT6 OUT7 okabias_probes
.ends okabias_probed_split

* -----------------------------------------------------------------------------
* Loaded benches
* -----------------------------------------------------------------------------

* loads on the same supply as the macro
.subckt okabias_loads SUPPLY OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
XL0   SUPPLY OUT0 okabias_load
XL1   SUPPLY OUT1 okabias_load
XL2   SUPPLY OUT2 okabias_load
XL3   SUPPLY OUT3 okabias_load
XL4   SUPPLY OUT4 okabias_load
XL5   SUPPLY OUT5 okabias_load
XL6   SUPPLY OUT6 okabias_load
XL7   SUPPLY OUT7 okabias_load
.ends okabias_loads

.subckt okabias_bench SUPPLY VSS PDIN
XP    SUPPLY VSS PDIN OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 okabias_probed
XLD   SUPPLY OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 okabias_loads
.ends okabias_bench

.subckt okabias_bench_split SUPPLY VSS PDIN VGA VG
XP    SUPPLY VSS PDIN VGA VG OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7
+ okabias_probed_split
XLD   SUPPLY OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 okabias_loads
.ends okabias_bench_split

* every line's far end on FORCE, for compliance sweeps
.subckt okabias_bench_forced SUPPLY VSS PDIN FORCE
XP    SUPPLY VSS PDIN OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 okabias_probed
XN0   OUT0 FORCE okabias_line
XN1   OUT1 FORCE okabias_line
XN2   OUT2 FORCE okabias_line
XN3   OUT3 FORCE okabias_line
XN4   OUT4 FORCE okabias_line
XN5   OUT5 FORCE okabias_line
XN6   OUT6 FORCE okabias_line
XN7   OUT7 FORCE okabias_line
.ends okabias_bench_forced
