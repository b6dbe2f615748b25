* =============================================================================
* okabias_startup.spice   Start-up, VG kick and power-down buffer
* =============================================================================

.subckt okabias_startup VDD VSS PD VA VG PDH PDL KICK

* -----------------------------------------------------------------------------
* Power-down buffer
* -----------------------------------------------------------------------------

* One-shot: PD sets PY and empties PX, and PY holds itself through PDL
* until PX has refilled, so any pulse that sets PY becomes a power-down of
* 110 ns or more, long enough for PDH to reach VDD and for every clamp to
* finish.  Without it a pulse of 5 to 20 ns leaves PDL low and PDH only part
* way up, so the PMOS clamps lift BIASF and O1 while ZN and VBN stay mid-way,
* and the wake-up bypass XMFD cannot act.  PX empties several times faster
* than PDL falls, so a pulse too short to empty it moves PDL little.  With PD
* low PX sits at VDD and opens the hold path, so the macro has one DC state.
XMDP   PDB   PD    VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ PD inverted, minimum size
XMDN   PDB   PD    VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum size
XCDB   VDD   PDB   VDD   VDD   sky130_fd_pr__pfet_01v8 W=1    L=2   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ about 16 fF while PDB is low, so PD's falling edge couples little onto PDB

* PX is the timer.  The long device keeps its gate on VSS and a short switch
* stops it, because a long channel gated by PD lifts PX past VDD.
XMNX   PX    PD    VSS   VSS   sky130_fd_pr__nfet_01v8 W=2    L=0.5 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ empties PX within about 1 ns
XMPX   PXS   VSS   VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ slow refill, 0.3 to 0.8 uA
XMPXS  PX    PD    PXS   VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ switch, off in power-down
XCX    VDD   PX    VDD   VDD   sky130_fd_pr__pfet_01v8 W=4    L=4   nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ about 130 fF while PX is low

* PY is high while PD is high, or while PDL and PX are both low.
XMYP1  PY    PDB   VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ set, minimum size, as nothing opposes it
XMYP2  PYA   PDL   VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ hold while PDL is low, minimum size, as PY drives only two gates
XMYP3  PY    PX    PYA   VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ and PX is low, minimum size
XMYN1  PY    PDB   PYN   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ reset once PD is low, minimum size, on the PY side so that PYN keeps a path on entry
XMYN2  PYN   PDL   VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ and PDL is high, minimum size
XMYN3  PYN   PX    VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ or PX has refilled, minimum size
XMYNC  PYN   PD    VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ power-down clamp, short for little channel charge onto PYN at release

* Release is slow on purpose.  A clamp that turns off while its gate still
* moves fast leaves its channel charge on a node that nothing else holds, which
* lifted such nodes up to 0.5 V above VDD.  With edges of tens of ns most of
* the charge flows back out through the clamp while it still conducts.
XMNB1  PDL   PY    VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ PDL falls in about 3 ns, a gentler edge on routes beside it
XMPB1  PDL   PY    VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=2   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ slow release, PDL rises in 40 to 60 ns
XMNB2  PDH   PDL   VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=2   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ slow release, PDH falls in about 20 ns
XMPB2  PDH   PDL   VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ PDH rises in 20 to 45 ns, so clamps to VSS close gently

* vg pull-up
* Every other path on VG is off in power-down, so the pull-up is weak.  A fast
* VG edge pulled VA and VB below VSS through the sources' gate overlap.
XMPU   VG    PDL   VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ VG up in about 0.5 us

* -----------------------------------------------------------------------------
* Replica pnp and comparator
* -----------------------------------------------------------------------------

XMPS   VE    VG    VDD   VDD   sky130_fd_pr__pfet_01v8 W=3    L=4   nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ about 1/30 of MPA, narrow-width shift included
XQS    VSS   VSS   VE    sky130_fd_pr__pnp_05v5_W3p40L3p40   $ same unit as QA

* The pair gates follow VA and VE, which sit at VSS in power-down.  The tail
* is off then, so the pair carries nothing.  The pair is narrow because TAIL
* charges from VSS on the tail copy, and a wide pair let VG pass the
* operating point before the comparator woke.
XMPT   TAIL  VG    VDD   VDD   sky130_fd_pr__pfet_01v8 W=1    L=6   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ about 1/75 of the branch
XMPI1  DN    VA    TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt W=1 L=4  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ lvt for headroom at ss_cold
XMPI2  SENSE VE    TAIL  TAIL  sky130_fd_pr__pfet_01v8_lvt W=1 L=4  nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ as XMPI1
XMNL1  DN    DN    VSS   VSS   sky130_fd_pr__nfet_01v8 W=1    L=4   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ long for matching at tens of nA
XMNL2  SENSE DN    VSS   VSS   sky130_fd_pr__nfet_01v8 W=1    L=4   nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ as XMNL1

* -----------------------------------------------------------------------------
* Kick
* -----------------------------------------------------------------------------

* The stack holds KICK high with no core current, so the kick needs no bias.
* KICK is analog, so the kick fades as QA takes up current and the amplifier
* takes over without a step in VG.  No boost capacitor loads the node, so
* KICK rises within about 0.5 us of release, re-arms as quickly after a
* collapse, and starts the core before a 5 us ramp to 1.8 V has ended.  While
* KICK is high, the core's XMNJ also shifts TAPA so that the amplifier lowers
* VG itself.
* The long devices keep their gates on VSS and a short switch at KICK turns
* them on.  In power-down WK0 and WK1 rest at VDD, so no node between them
* floats, and on release their charge lifts KICK at once.
XMPW1  WK1   VSS   VDD   VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ 0.16 to 0.42 uA
XMPW2  WK0   VSS   WK1   VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=20  nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ as XMPW1
XMPWS  KICK  PDH   WK0   VDD   sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ switch, small channel charge
XMNS   KICK  SENSE VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=2   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ small gate on SENSE
XMNKV  VG    KICK  VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=8   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ about 6 uA, VG falls in 0.7 us

* power-down clamps
XMNC1  KICK  PDH   VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ power-down clamp, minimum size
XMNC2  SENSE PDH   VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ power-down clamp
XMNC3  DN    PDH   VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ power-down clamp
XMNC4  VE    PDH   VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ power-down clamp, the replica has no other path
XMNC5  TAIL  PDH   VSS   VSS   sky130_fd_pr__nfet_01v8 W=0.42 L=1   nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ power-down clamp, the pair leaves TAIL near 0.1 V

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------

* wire-load estimates
Cw_pdh   PDH   VSS  40f
Cw_pdl   PDL   VSS  40f
Cw_px    PX    VSS  2f
Cw_py    PY    VSS  2f
Cw_kick  KICK  VSS  3f
Cw_sense SENSE VSS  2f
Cw_dn    DN    VSS  2f
Cw_tail  TAIL  VSS  2f
Cw_ve    VE    VSS  3f

.ends okabias_startup
