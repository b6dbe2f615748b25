* =============================================================================
* okabias.spice   Okabias macro top level
* =============================================================================

.subckt okabias VDD VSS PD IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6 IOUT7

* core and error amplifier, loop closed here
XCORE   VDD VSS PDH PDL KICK VG VG VA IREF ICAS okabias_core

* power-down buffer and start-up
XSTART  VDD VSS PD VA VG PDH PDL KICK okabias_startup

* sink bias and outputs
XSINKS  VDD VSS PDH PDL IREF ICAS IOUT0 IOUT1 IOUT2 IOUT3 IOUT4 IOUT5 IOUT6
+ IOUT7 okabias_sinks

.ends okabias
