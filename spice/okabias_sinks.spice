* =============================================================================
* okabias_sinks.spice   Eight wide-swing cascode current sinks
* =============================================================================

.subckt okabias_sinks VDD VSS PDH PDL IREF ICAS IOUT0 IOUT1 IOUT2 IOUT3
+ IOUT4 IOUT5 IOUT6 IOUT7

* The IREF net is VGN and the ICAS net is VCAS. PDL is not used in this block.

* -----------------------------------------------------------------------------
* Reference stack
* -----------------------------------------------------------------------------

XMNRC  IREF   ICAS  NREF   VSS  sky130_fd_pr__nfet_01v8 W=1.2 L=0.4 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98                    $ as the output cascodes
XMNR   NREF   IREF  VSS    VSS  sky130_fd_pr__nfet_01v8 W=12 L=5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16                  $ 60 um2 for 0.5% sigma

* -----------------------------------------------------------------------------
* Cascode bias
* -----------------------------------------------------------------------------

* MNB2 copies the cascode at a quarter of its current and MNB1 runs in triode
* in place of the mirror, so VCAS tracks the cascode's body effect and the
* mirror's saturation voltage over process and temperature.
XMNB2  ICAS   ICAS  NBIAS  VSS  sky130_fd_pr__nfet_01v8 W=1.2 L=0.4 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98                    $ quarter-current copy of the cascode
XMNB1  NBIAS  ICAS  VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=5.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58                  $ mirror VDS 75 mV over VDSsat

* -----------------------------------------------------------------------------
* Outputs
* -----------------------------------------------------------------------------

XMNC0  IOUT0  ICAS  NOUT0  VSS  sky130_fd_pr__nfet_01v8 W=1.2 L=0.4 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98                  $ one narrow drain, pin 2.4 fF
XMN0   NOUT0  IREF  VSS    VSS  sky130_fd_pr__nfet_01v8 W=12 L=5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16                  $ 60 um2 for 0.5% sigma

XMNC1  IOUT1  ICAS  NOUT1  VSS  sky130_fd_pr__nfet_01v8 W=1.2 L=0.4 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98                    $ as XMNC0
XMN1   NOUT1  IREF  VSS    VSS  sky130_fd_pr__nfet_01v8 W=12 L=5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16                    $ as XMN0

XMNC2  IOUT2  ICAS  NOUT2  VSS  sky130_fd_pr__nfet_01v8 W=1.2 L=0.4 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98                    $ as XMNC0
XMN2   NOUT2  IREF  VSS    VSS  sky130_fd_pr__nfet_01v8 W=12 L=5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16                    $ as XMN0

XMNC3  IOUT3  ICAS  NOUT3  VSS  sky130_fd_pr__nfet_01v8 W=1.2 L=0.4 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98                    $ as XMNC0
XMN3   NOUT3  IREF  VSS    VSS  sky130_fd_pr__nfet_01v8 W=12 L=5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16                    $ as XMN0

XMNC4  IOUT4  ICAS  NOUT4  VSS  sky130_fd_pr__nfet_01v8 W=1.2 L=0.4 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98                    $ as XMNC0
XMN4   NOUT4  IREF  VSS    VSS  sky130_fd_pr__nfet_01v8 W=12 L=5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16                    $ as XMN0

XMNC5  IOUT5  ICAS  NOUT5  VSS  sky130_fd_pr__nfet_01v8 W=1.2 L=0.4 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98                    $ as XMNC0
XMN5   NOUT5  IREF  VSS    VSS  sky130_fd_pr__nfet_01v8 W=12 L=5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16                    $ as XMN0

XMNC6  IOUT6  ICAS  NOUT6  VSS  sky130_fd_pr__nfet_01v8 W=1.2 L=0.4 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98                    $ as XMNC0
XMN6   NOUT6  IREF  VSS    VSS  sky130_fd_pr__nfet_01v8 W=12 L=5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16                    $ as XMN0

XMNC7  IOUT7  ICAS  NOUT7  VSS  sky130_fd_pr__nfet_01v8 W=1.2 L=0.4 nf=1
+ ad=0.348 as=0.348 pd=2.98 ps=2.98                    $ as XMNC0
XMN7   NOUT7  IREF  VSS    VSS  sky130_fd_pr__nfet_01v8 W=12 L=5 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16                    $ as XMN0

* -----------------------------------------------------------------------------
* Decoupling
* -----------------------------------------------------------------------------

* No series resistor.  Each diode and its capacitor set a corner near
* 0.8 MHz, below the core loop's crossover, where VG tracks the supply least
* well.  The bias still follows the core within about 2 us on wake-up, so no
* bypass is built.
XCGN1  IREF  VSS  sky130_fd_pr__cap_mim_m3_1 W=46 L=46     $ VGN corner near 0.8 MHz, under the loop crossover
XCGN2  IREF  VSS  sky130_fd_pr__cap_mim_m3_1 W=46 L=46   $ as XCGN1
XCGN3  IREF  VSS  sky130_fd_pr__cap_mim_m3_1 W=46 L=46   $ as XCGN1
XCGN4  IREF  VSS  sky130_fd_pr__cap_mim_m3_1 W=46 L=46   $ as XCGN1
XCCAS  ICAS  VSS  sky130_fd_pr__cap_mim_m3_1 W=29 L=29     $ VCAS corner near 0.8 MHz

* -----------------------------------------------------------------------------
* Power-down clamps
* -----------------------------------------------------------------------------

XMPDN  IREF   PDH   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                $ long L for ff_hot leakage
XMPDC  ICAS   PDH   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ power-down clamp, minimum size

* The stacks' inner nodes are pulled below VSS by the gates' fall on entry and
* have no path back, so each has its own clamp.
XMPDR  NREF   PDH   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ power-down clamp
XMPDB  NBIAS  PDH   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ power-down clamp, minimum size
XMPDO0 NOUT0  PDH   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ power-down clamp, minimum size
XMPDO1 NOUT1  PDH   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ power-down clamp, minimum size
XMPDO2 NOUT2  PDH   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ power-down clamp, minimum size
XMPDO3 NOUT3  PDH   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ power-down clamp, minimum size
XMPDO4 NOUT4  PDH   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ power-down clamp, minimum size
XMPDO5 NOUT5  PDH   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ power-down clamp, minimum size
XMPDO6 NOUT6  PDH   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ power-down clamp, minimum size
XMPDO7 NOUT7  PDH   VSS    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ power-down clamp, minimum size

* -----------------------------------------------------------------------------
* Wire-load estimates
* -----------------------------------------------------------------------------

Cw_IREF   IREF   VSS  30f                            $ route from the core
Cw_VGN    IREF   VSS  20f                            $ gate bus along the sinks
Cw_ICAS   ICAS   VSS  30f
Cw_VCAS   ICAS   VSS  20f
Cw_IOUT0  IOUT0  VSS  1f                             $ short pin wire
Cw_IOUT1  IOUT1  VSS  1f
Cw_IOUT2  IOUT2  VSS  1f
Cw_IOUT3  IOUT3  VSS  1f
Cw_IOUT4  IOUT4  VSS  1f
Cw_IOUT5  IOUT5  VSS  1f
Cw_IOUT6  IOUT6  VSS  1f
Cw_IOUT7  IOUT7  VSS  1f

.ends okabias_sinks
