* =============================================================================
* okabias_amp.spice   Folded-cascode Miller error amplifier
* =============================================================================

.subckt okabias_amp VDD VSS PDH PDL INP INN OUT BIAS

* -----------------------------------------------------------------------------
* BIAS low-pass
* -----------------------------------------------------------------------------

* Every copy of BIAS, the tail included, sees it through a low-pass referred
* to VDD.  Unfiltered, VG reaches the load XMN7 through VBN and acts as a
* negative conductance at OUT that cancels most of gm of XMP6 and collapses
* the phase margin.  The tail shares the filter so that it never lags the
* sinks on a fast start, which starves the pair and latches OUT high.
* Three L=8 devices stand in series because W=0.42 L=20 returns NaN in the
* ss model.  Their gates sit on VDD, not on PDL, because the channel charge
* that a PDL edge moved drove BF1 and BF2 0.6 V past either rail.
XMF1   BIAS VDD   BF1   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ long and narrow, a high resistance into XCF
XMF2   BF1  VDD   BF2   VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ as XMF1
XMF3   BF2  VDD   BIASF VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ as XMF1
XCF    VDD  BIASF VDD  VDD  sky130_fd_pr__pfet_01v8 W=40 L=10 nf=2
+ ad=5.8 as=11.6 pd=40.58 ps=81.16                    $ up to 3.4 pF, so wiring to VSS moves BIASF little at 100 kHz

* -----------------------------------------------------------------------------
* Start-up bypass
* -----------------------------------------------------------------------------

* The filter leaves BIASF at VDD for several microseconds after release,
* because its NMOS devices stop conducting within a threshold of VDD, so the
* tail and XMN7 stayed off while the kick pulled VG down.  ZN is high while
* VBN carries no bias.  XMFD then ties BIASF to VG, and XMSK charges the gate
* load on VBN with five times the diode current.  XMZD pulls ZN to VSS once
* the bias is up, and all three are off at the operating point.
XMZU   ZS   VSS   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ 0.3 to 0.8 uA
XMZS   ZN   PDH   ZS   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ switch at ZN, so ZS rests at VDD
XMZD   ZN   VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=4 L=4 nf=4
+ ad=0.58 as=0.87 pd=5.16 ps=7.74                     $ 2 uA, twice XMZU at ff_hot
XMFD   BIAS ZN    BIASF VSS sky130_fd_pr__nfet_01v8 W=4.2 L=1 nf=1
+ ad=1.218 as=1.218 pd=8.98 ps=8.98                    $ bypass switch, wide because its body effect leaves it near threshold
XMBK   VBK  BIASF VDD  VDD  sky130_fd_pr__pfet_01v8 W=30 L=2 nf=5
+ ad=5.22 as=5.22 pd=37.74 ps=37.74                   $ five times XMBN
XMSK   VBK  ZN    VBN  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ charging switch, minimum size, off at the operating point

* -----------------------------------------------------------------------------
* Input pair and tail
* -----------------------------------------------------------------------------

XMT    CS   BIASF VDD  VDD  sky130_fd_pr__pfet_01v8 W=60 L=2 nf=10
+ ad=8.7 as=10.44 pd=62.9 ps=75.48                    $ 10 uA, fingers as XMBN

* The pair sits in its own well on CS, so its threshold carries no body effect.
XMI1   D1   INP   CS   CS   sky130_fd_pr__pfet_01v8_lvt W=48 L=5 nf=4
+ ad=6.96 as=10.44 pd=49.16 ps=73.74                  $ 240 um2 for 0.7 mV sigma
XMI2   D2   INN   CS   CS   sky130_fd_pr__pfet_01v8_lvt W=48 L=5 nf=4
+ ad=6.96 as=10.44 pd=49.16 ps=73.74                   $ as XMI1

* -----------------------------------------------------------------------------
* Folded cascode and PMOS mirror load
* -----------------------------------------------------------------------------

XMN1   D1   VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=13 L=4 nf=13
+ ad=2.03 as=2.03 pd=18.06 ps=18.06                   $ 6.5 uA, long for low noise
XMN2   D2   VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=13 L=4 nf=13
+ ad=2.03 as=2.03 pd=18.06 ps=18.06                    $ as XMN1
XMC1   O1   VBC   D1   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                     $ 1.5 uA folded
XMC2   MG   VBC   D2   VSS  sky130_fd_pr__nfet_01v8 W=4 L=1 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58                      $ as XMC1
XMP3   MG   MG    VDD  VDD  sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                    $ 1.5 uA mirror load, L=2 for output resistance
XMP4   O1   MG    VDD  VDD  sky130_fd_pr__pfet_01v8 W=8 L=2 nf=1
+ ad=2.32 as=2.32 pd=16.58 ps=16.58                    $ as XMP3

* -----------------------------------------------------------------------------
* Output stage
* -----------------------------------------------------------------------------

* XMP6 is eight times XMP4 and XMN7 takes twelve units of XMNB, so the stage
* balances at equal inputs.  The stage runs at twice the first design's
* current because its output conductance sets how far wiring capacitance
* from VG to VSS pulls VG off VDD near the loop's crossover.
* XMPL lets XMP6 source at most about four times the core current at the
* present VG.  After a collapse VG is high, so XMP6 can no longer hold it
* against the kick, whatever charge O1 has kept.  XMON holds O1 at OUT while the bias is
* absent, so XMP6 starts from its balance point when the bias returns.
XMPL   SP6  BIAS  VDD  VDD  sky130_fd_pr__pfet_01v8 W=120 L=1 nf=8
+ ad=17.4 as=21.75 pd=122.32 ps=152.9                 $ deep triode at 13 uA
XMP6   OUT  O1    SP6  VDD  sky130_fd_pr__pfet_01v8 W=64 L=2 nf=8
+ ad=9.28 as=11.6 pd=66.32 ps=82.9                    $ 13 uA, fingers as XMP4
XMN7   OUT  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=24 L=4 nf=24
+ ad=3.48 as=3.77 pd=30.96 ps=33.54                    $ twelve units of XMNB, about 12 uA
XMON   O1   ZN    OUT  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                  $ switch, minimum size, off at the operating point

* Miller capacitor with its zero moved into the left half plane
XRZ    O1   CZ    VSS  sky130_fd_pr__res_high_po W=1.41 L=95    $ 22 kOhm, above 1/gm of XMP6
XCC    CZ   OUT   sky130_fd_pr__cap_mim_m3_1 W=40 L=40        $ 3.2 pF, bottom plate on OUT

* -----------------------------------------------------------------------------
* Bias diodes
* -----------------------------------------------------------------------------

XMBN   VBN  BIASF VDD  VDD  sky130_fd_pr__pfet_01v8 W=6 L=2 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                   $ 1 uA
XMNB   VBN  VBN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=2 L=4 nf=2
+ ad=0.29 as=0.58 pd=2.58 ps=5.16                     $ 1 um fingers, as the copies
XMBC   VBC  BIASF VDD  VDD  sky130_fd_pr__pfet_01v8 W=6 L=2 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58                    $ as XMBN
XMNBC  VBC  VBC   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=8 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ leaves about 0.2 V across XMN1

* -----------------------------------------------------------------------------
* Power-down
* -----------------------------------------------------------------------------

XSN1   VBN  PDH   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ power-down clamp, minimum size, off in operation
XSN2   VBC  PDH   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ power-down clamp
XSN3   CS   PDH   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ power-down clamp
XSN4   D1   PDH   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ power-down clamp
XSN5   D2   PDH   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ power-down clamp
XSP1   MG   PDL   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ power-down clamp, small so that little charge is left at release
XSP2   O1   PDL   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ power-down clamp
XSP3   BIASF PDL  VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ power-down clamp
XSN7   ZN   PDH   VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ power-down clamp

* Nodes between devices that are all off in power-down are tied to VDD, so
* that they rest at a rail.  At release BF1 and BF2 still rise past VDD
* until VG falls, because nothing else holds them.
XSP4   VBK  PDL   VDD  VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ power-down clamp, small so that little charge is left at release
XSP5   SP6  PDL   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ power-down clamp
XSP6   BF1  PDL   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ power-down clamp
XSP7   BF2  PDL   VDD  VDD  sky130_fd_pr__pfet_01v8 W=1 L=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58                      $ power-down clamp

.ends okabias_amp
