* =============================================================================
* okabias_core.spice   PTAT and CTAT current core with error amplifier
* =============================================================================

.subckt okabias_core VDD VSS PDH PDL KICK VGA VG VA IREF ICAS

* -----------------------------------------------------------------------------
* PMOS sources
* -----------------------------------------------------------------------------

XMPA  VA    VG  VDD  VDD  sky130_fd_pr__pfet_01v8 W=60 L=2 nf=4
+ ad=8.7 as=13.05 pd=61.16 ps=91.74                   $ 120 um2 for 0.7% copy sigma
XMPB  VB    VG  VDD  VDD  sky130_fd_pr__pfet_01v8 W=60 L=2 nf=4
+ ad=8.7 as=13.05 pd=61.16 ps=91.74                    $ as XMPA
XMPR  IREF  VG  VDD  VDD  sky130_fd_pr__pfet_01v8 W=60 L=2 nf=4
+ ad=8.7 as=13.05 pd=61.16 ps=91.74                    $ as XMPA, the sink reference
XMPC  ICAS  VG  VDD  VDD  sky130_fd_pr__pfet_01v8 W=15 L=2 nf=1
+ ad=4.35 as=4.35 pd=30.58 ps=30.58                   $ quarter of the branch

* -----------------------------------------------------------------------------
* Bipolars
* -----------------------------------------------------------------------------

XQA   VSS  VSS  VA  sky130_fd_pr__pnp_05v5_W3p40L3p40   $ kit unit pnp; the small unit fails the drift budget
XQB1  VSS  VSS  EB  sky130_fd_pr__pnp_05v5_W3p40L3p40   $ eight separate units for the 1:8 ratio
XQB2  VSS  VSS  EB  sky130_fd_pr__pnp_05v5_W3p40L3p40   $ unit
XQB3  VSS  VSS  EB  sky130_fd_pr__pnp_05v5_W3p40L3p40   $ unit
XQB4  VSS  VSS  EB  sky130_fd_pr__pnp_05v5_W3p40L3p40   $ unit
XQB5  VSS  VSS  EB  sky130_fd_pr__pnp_05v5_W3p40L3p40   $ unit
XQB6  VSS  VSS  EB  sky130_fd_pr__pnp_05v5_W3p40L3p40   $ unit
XQB7  VSS  VSS  EB  sky130_fd_pr__pnp_05v5_W3p40L3p40   $ unit
XQB8  VSS  VSS  EB  sky130_fd_pr__pnp_05v5_W3p40L3p40   $ unit

* -----------------------------------------------------------------------------
* Resistors
* -----------------------------------------------------------------------------

* ---- resistor strings typed out by spice/resistor_strings.py, begin
* R1 and R2 are strings of one unit segment (W=1.41 L=10.9, about 2.7 kOhm),
* so the heads scale with the bodies.  The segment length sets IREF near
* 9.9 uA at tt, and R2/R1 = 52/4 = 13 gives the least drift over
* temperature.  Each tap sits at k = 26/52 = 0.5.
* Common-centroid row for the layout, mirrored about the centre:
*   D b B a A a A b B b B a A a A b B b B a A a A b B b B a A a A b B b B a A a A b B b B a A a A b B b B a A R R R R A a B b B b A a A a B b B b A a A a B b B b A a A a B b B b A a A a B b B b A a A a B b B b A a A a B b D
*   D dummy, R R1, A and B upper R2A and R2B, a and b lower R2A and R2B

* R1
XR1_1     VB      r1_1    VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR1_2     r1_1    r1_2    VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR1_3     r1_2    r1_3    VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR1_4     r1_3    EB      VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9

* R2A, tap TAPA after 26 segments
XR2A_1    VA      r2a_1   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_2    r2a_1   r2a_2   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_3    r2a_2   r2a_3   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_4    r2a_3   r2a_4   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_5    r2a_4   r2a_5   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_6    r2a_5   r2a_6   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_7    r2a_6   r2a_7   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_8    r2a_7   r2a_8   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_9    r2a_8   r2a_9   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_10   r2a_9   r2a_10  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_11   r2a_10  r2a_11  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_12   r2a_11  r2a_12  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_13   r2a_12  r2a_13  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_14   r2a_13  r2a_14  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_15   r2a_14  r2a_15  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_16   r2a_15  r2a_16  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_17   r2a_16  r2a_17  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_18   r2a_17  r2a_18  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_19   r2a_18  r2a_19  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_20   r2a_19  r2a_20  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_21   r2a_20  r2a_21  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_22   r2a_21  r2a_22  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_23   r2a_22  r2a_23  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_24   r2a_23  r2a_24  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_25   r2a_24  r2a_25  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_26   r2a_25  TAPA    VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_27   TAPA    r2a_27  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_28   r2a_27  r2a_28  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_29   r2a_28  r2a_29  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_30   r2a_29  r2a_30  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_31   r2a_30  r2a_31  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_32   r2a_31  r2a_32  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_33   r2a_32  r2a_33  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_34   r2a_33  r2a_34  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_35   r2a_34  r2a_35  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_36   r2a_35  r2a_36  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_37   r2a_36  r2a_37  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_38   r2a_37  r2a_38  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_39   r2a_38  r2a_39  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_40   r2a_39  r2a_40  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_41   r2a_40  r2a_41  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_42   r2a_41  r2a_42  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_43   r2a_42  r2a_43  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_44   r2a_43  r2a_44  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_45   r2a_44  r2a_45  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_46   r2a_45  r2a_46  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_47   r2a_46  r2a_47  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_48   r2a_47  r2a_48  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_49   r2a_48  r2a_49  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_50   r2a_49  r2a_50  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_51   r2a_50  r2a_51  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2A_52   r2a_51  VSS     VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9

* R2B, tap TAPB after 26 segments
XR2B_1    VB      r2b_1   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_2    r2b_1   r2b_2   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_3    r2b_2   r2b_3   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_4    r2b_3   r2b_4   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_5    r2b_4   r2b_5   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_6    r2b_5   r2b_6   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_7    r2b_6   r2b_7   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_8    r2b_7   r2b_8   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_9    r2b_8   r2b_9   VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_10   r2b_9   r2b_10  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_11   r2b_10  r2b_11  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_12   r2b_11  r2b_12  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_13   r2b_12  r2b_13  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_14   r2b_13  r2b_14  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_15   r2b_14  r2b_15  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_16   r2b_15  r2b_16  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_17   r2b_16  r2b_17  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_18   r2b_17  r2b_18  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_19   r2b_18  r2b_19  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_20   r2b_19  r2b_20  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_21   r2b_20  r2b_21  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_22   r2b_21  r2b_22  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_23   r2b_22  r2b_23  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_24   r2b_23  r2b_24  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_25   r2b_24  r2b_25  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_26   r2b_25  TAPB    VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_27   TAPB    r2b_27  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_28   r2b_27  r2b_28  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_29   r2b_28  r2b_29  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_30   r2b_29  r2b_30  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_31   r2b_30  r2b_31  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_32   r2b_31  r2b_32  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_33   r2b_32  r2b_33  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_34   r2b_33  r2b_34  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_35   r2b_34  r2b_35  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_36   r2b_35  r2b_36  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_37   r2b_36  r2b_37  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_38   r2b_37  r2b_38  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_39   r2b_38  r2b_39  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_40   r2b_39  r2b_40  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_41   r2b_40  r2b_41  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_42   r2b_41  r2b_42  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_43   r2b_42  r2b_43  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_44   r2b_43  r2b_44  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_45   r2b_44  r2b_45  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_46   r2b_45  r2b_46  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_47   r2b_46  r2b_47  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_48   r2b_47  r2b_48  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_49   r2b_48  r2b_49  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_50   r2b_49  r2b_50  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_51   r2b_50  r2b_51  VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
XR2B_52   r2b_51  VSS     VSS  sky130_fd_pr__res_high_po W=1.41 L=10.9
* ---- resistor strings typed out by spice/resistor_strings.py, end

* -----------------------------------------------------------------------------
* Error amplifier
* -----------------------------------------------------------------------------

* B has the higher impedance, so its tap goes to the non-inverting input.
XAMP  VDD  VSS  PDH  PDL  TAPB  TAPA  VGA  VG  okabias_amp

* -----------------------------------------------------------------------------
* Start-up shift
* -----------------------------------------------------------------------------

* While the start-up kicks, a copy of the branch current flows into TAPA, so
* the amplifier sees TAPA above TAPB and lowers VG with its own gain.  Below
* pnp conduction the PMOS sources' mismatch sets the taps' difference in
* proportion to the current, so the shift is a fixed share of it too.
XMPJ  JN    VG    VDD   VDD  sky130_fd_pr__pfet_01v8 W=7.5 L=2 nf=1
+ ad=2.175 as=2.175 pd=15.58 ps=15.58                 $ 1/8 of MPA, a TAPA shift of about six sigma of the copies' mismatch
XMNJ  JN    KICK  TAPA  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ switch, long for low leakage into TAPA
XMCJ  JN    PDL   VDD   VDD  sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42                 $ power-down clamp, small so that little charge is left on JN

.ends okabias_core
