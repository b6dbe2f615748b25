.. ============================================================================
.. design_review.rst   Faults found in the plan, their fixes and checks
.. ============================================================================

=====================
Okabias design review
=====================

1. Scope
========

The plan was reviewed before design work by readers who had no part in it
and worked concrete cases through it by hand. A second reading of the plan
and the specification followed later, and section 4 holds faults that the
design's own sign-off runs found. Section 5 holds a review of the changed
start-up and amplifier by a reader who had no part in them, and section 6
the repairs that a review of the first landing asked for, and section 8
the findings of the review of the plan's second revision that the power-down
one-shot touches. Each fault below is stated as the case
that fails, with its severity, the fix taken, the testbench or run that
covers it, and its state in the latest run. Testbench names refer to
signoff/okabias.toml unless a row names another configuration. Every figure is from the runs named in section 7,
with the extracted core, unless the row names another run.

2. First review
===============

The first review reported these faults.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - 1
     - A start-up released on the core current has no valid threshold: the pnps carry almost nothing below about half the final current, so with 30% margin the window is 6.0 to 6.9 uA at ss_cold but 8.0 to 9.2 uA at -40 C with low resistance.
     - high
     - The start-up judges pnp conduction instead: VA against a replica pnp fed with about 1/30 of the branch current (the plan had 1/20; the smaller feed keeps the block under 1 uA at ff_hot).
     - startup, case held low current (VG held for 4 to 6 uA, released at 1 us); wakeup_mismatch (wakeup with 30 samples at ss_cold)
     - Met: the held case settles at every corner. wakeup_mismatch met in all 30 samples at ss_cold, 4.20 to 4.83 us. A low-current state that the comparator sees but the kick could not end was found later and is closed (section 4).
   * - 2
     - A start-up that turns itself off lets the core fall back on a slow ramp at ss_cold, and after release VG = VDD is also a DC solution, so benches built on .op are ambiguous.
     - high
     - The start-up stays armed and acts at DC outside power-down. Its hysteresis was later removed (Okabias failures, section 4.10).
     - startup cases at every corner (slow ramp, dwell at 1.2 V, 1 us ramp, 20 ns PD pulse during the kick, dip to 1.1 V); dc compares its .op with a settled power-up transient
     - Met: every case settles at tt, ss_cold and ff_hot. The dc operating point agrees with the settled transient within 0.5% at every corner point and in all 60 mismatch runs; four of them (ss_cold samples 4, 5, 14 and 15) still needed the transient fallback and agreed.
   * - 3
     - A VCAS filter outside the wake-up bypass leaves the cascodes off 10 us after release at every corner.
     - high
     - No series resistor on VGN or VCAS. Both are decoupled by MIM at their diodes, now with a corner near 0.8 MHz, and no bypass is built.
     - wakeup from the power-down state with no .ic, printing VGN and VCAS 1 us after release
     - Met: 4.51 us (ss_cold), 3.47 us (tt), 2.46 us (ff_hot). One microsecond after release VGN stands at 0 to 15% and VCAS at 0 to 22% of their final values.
   * - 4
     - With the amplifier inside the core and VG a single net, the loop has no break point and the stability row cannot be measured.
     - high
     - okabias_core has separate pins VGA and VG, joined at the top level.
     - loop at every corner, printing phase margin, crossover and low-frequency phase
     - Met: phase margin 70.6 (ss_cold) to 72.7 degrees (tt) with the extracted core, crossover 1.28 to 2.03 MHz.
   * - 5
     - Supply rejection had no budget: a VSS-referred output stage leaves every PMOS source exposed above crossover, and offset that moves with VDD reaches the output.
     - high
     - Crossover of 1 MHz or more, PMOS gates referred to VDD above it, offset moving under 0.86 mV/V, under 10 fF from VDD to VGN and VCAS.
     - psrr at every corner; amp_offset_supply row at ss_cold and ff_hot; crossover printed by loop
     - Met with the extracted core after its routing was shielded and the output stage doubled (Okabias failures, sections 6.2 and 3.12): -34.0 dB or less from DC to 100 kHz and -12.8 dB or less to 100 MHz at the three corners, -31.9 and -11.8 dB at worst at the range ends; offset slope 0.0145 mV/V or less; crossover 1.28 to 2.03 MHz.
   * - 6
     - A pfet_01v8 input pair on the taps needs 1.03 to 1.10 V of VSG at ss, -40 C and 1.62 V, which leaves the tail in triode.
     - high
     - The pair is pfet_01v8_lvt in its own well tied to its common source, with k = 0.5.
     - amp_tail row at ss_cold (tail VSD above VDSsat, at least 0.1 V)
     - Met: 0.33 V of margin at ss_cold.
   * - 7
     - The drift budget left out the kit's own curvature: tc2 of res_high_po and the pnp's curvature give about 0.9% of sag, and the small pnp unit fails drift outright.
     - medium
     - pnp_05v5_W3p40L3p40, one unit segment for R1 and R2, R2/R1 chosen for the least drift, a 0.9% curvature budget.
     - tempco at tt; the model's block benches and its sag test (model testbench, least drift over the ratio R2/R1; a test on a synthetic bowed core)
     - Met: drift 0.85% at tt. The model's block benches give body tc1 = 507 ppm/K and tc2 = 1.22 ppm/K^2 with heads 10% of a segment, and a least drift of 0.77 to 0.79% at R2/R1 = 13.04 to 13.11 over the three corners, so R2/R1 = 13 sits within 0.07 points of the curvature floor.
   * - 8
     - A filter resistor on the sink bias adds gm times its own noise, and the amplifier needs about 12 uA for 15 nV/rtHz.
     - medium
     - No series resistor on the sink bias; amplifier budget raised.
     - noise, printing the largest contributions by device at 10 kHz
     - Corrected: summed by device, the amplifier's folded-cascode current sources XMN1 and XMN2 give 15.6 pA/rtHz each at tt, mostly flicker, of 25.9 in all, and the sink XMN0 and the reference XMNR give 4.8 each. The amplifier's budget did not hold, and a filter on the sink bias alone would leave the sink's own noise near 5 pA/rtHz. The noise testbench now prints the largest contributions by device.
   * - 9
     - At ff_hot the nominal core gives 11.5 to 11.6 uA, and with offset and PMOS copy mismatch at 3 sigma the output nears 13 uA, while CI judges iout without mismatch.
     - medium
     - Offset sigma 0.7 mV (240 um2 lvt pair), PMOS copy sigma 0.7% (120 um2).
     - iout_mismatch (dc with 30 samples at ss_cold and ff_hot)
     - Met: all 60 samples lie within 7 to 13 uA (8.08 to 9.43 uA at ss_cold, 10.57 to 12.22 uA at ff_hot). The budget did not hold: the model's mismatch benches give an offset sigma of 1.3 to 1.5 mV at the taps against 0.7 mV budgeted for the input pair alone, and a copy sigma of MPR against MPA of 1.0 to 1.6%, and in the 200-sample run every output that was measured lies within 7 to 13 uA, while one run at ss_cold stopped at its operating-point check (listed).
   * - 10
     - Narrow R2 tap dividers mismatch by about 0.4%, which is 2.7% sigma at the output.
     - medium
     - Tap halves 1.41 um wide in a common-centroid row; R1 set for 9.8 to 10 uA at tt.
     - iout_mismatch as in 9; match0 to match7 (30 samples at tt); the model's 3-sigma output
     - Met: matching sigma 0.37 to 0.53% of the mean at tt. The tap shares mismatch by 0.09% sigma, 0.7% of output each, and the model's 3-sigma output is 11.3 to 12.6%, mostly from the amplifier's offset (Okabias datasheet, section 7.3).
   * - 11
     - The R2 taps put about 6.3 pA/rtHz into the core current at 10 kHz, and an unfiltered sink bias passes it on, so the noise stretch row cannot be met without a filter near 300 Hz.
     - medium
     - The stretch row stays printed as unmet until a MOS filter of about 25 MOhm, bypassed on every start, is added after the binding rows.
     - noise at every corner
     - Corrected: the 104 R2 segments give 7.3 pA/rtHz together at tt, about what this finding predicted, but the amplifier's current sources dominate (finding 8), so the filter alone cannot meet the stretch row. Stretch row unmet and listed; its redesign comes after the specification is built.
   * - 12
     - The drift figure is negative at both ends, so a signed figure meets its max by its sign, and a 5 K sweep from -40 C misses 27 C.
     - medium
     - tempco prints the largest absolute departure and sweeps in 1 C steps.
     - tempco; known-answer tests of the drift measurement in tests/test_figures.py
     - Met: 0.85% at tt; the drift tests pass.

3. Second review
================

The second reading reported these cases.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - S1
     - Ramped to 1.62 V at ss, -40 C with PD low, every PMOS source is off and both emitters sit at 0 V, so the comparison cannot see the zero state; ngspice's default gmin feeds picoamps into the replica and can fake a start.
     - high
     - A weak pull-up that needs no core current turns the VG pull-down on outside power-down until QA conducts.
     - startup and wakeup repeat every case with gmin = 1e-15 at every corner; the planted fault start_no_default_kick removes the pull-up
     - Met: every case settles at every corner with either gmin; the planted fault start_no_default_kick fails the startup row.
   * - S2
     - Breaking the loop between VGA and VG with every VG load on the VG side leaves the amplifier unloaded, so the pole of its output stage is missed and the margin is overstated.
     - high
     - loop keeps the loop closed at DC and combines voltage and current injection between VGA and VG (Middlebrook).
     - loop at every corner; loop_plain repeats the plain break for comparison
     - Met: 70.6 (ss_cold) to 72.7 degrees (tt) with the extracted core. At tt, loop_plain read 82.1 degrees against 63.7 from double injection on the schematic (make blocks, first landing).
   * - S3
     - A VG-to-VDD capacitor with a VSS-referred first stage and an NMOS output stage holds VG to VSS up to the second pole, which fails supply rejection near 1 MHz.
     - high
     - The capacitor option was never built: a folded first stage referred to VDD drives a PMOS output stage, with the Miller capacitor from its gate to VG.
     - psrr at every corner
     - Met: -34.0 dB or less below 100 kHz and -12.8 dB or less to 100 MHz at the three corners with the extracted core, and -31.9 and -11.8 dB at worst at the range ends (signoff/okabias_ends.toml).
   * - S4
     - A diode-connected pfet_01v8 load on 1.62 V holds the pins near 0.3 V at ss_cold, under the 0.5 V compliance floor, so benches there judge a sink out of saturation.
     - medium
     - The load mirror is a diode-connected pfet_01v8_lvt (W=10 L=1); every loaded bench fails when a pin sits under 0.5 V.
     - load_pin row at every corner; the pin guard in measure/post.py
     - Met: the lowest pin is 0.79 V at ss_cold, and every loaded bench checks its pins.

4. Found in the sign-off runs
=============================

The design's own runs found these faults after both reviews.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - R1
     - Where the pnps carry nanoamperes the taps differ by under a millivolt, so an amplifier offset of that size drives the output stage high. Its limit grows with the core current, and the state where the kick and the output stage balance is stable. At ss_cold one sample rests at 4.8 uA with the kick on, XMP6 sourcing 7.7 uA against a 4.4 uA kick; at ff_hot the balance lies near 1.8 uA.
     - high
     - The cause is the PMOS copies' mismatch in weak inversion, not the amplifier's offset alone. While KICK is high, XMNJ injects one eighth of MPA's current into TAPA, so the amplifier lowers VG with its own gain, and the comparator's hysteresis is removed (Okabias failures, sections 3.8 and 4.10).
     - iout_mismatch (30 samples at ss_cold and ff_hot, operating point against settled transient); equilibria with 30 samples at tt, ss_cold and ff_hot (rows one_point_down and one_point_up)
     - Met: iout_mismatch holds in all 60 runs (8.08 to 12.22 uA), and the equilibria testbench finds exactly one DC solution each way in all 90 samples (30 at each of tt, ss_cold and ff_hot). The 200-sample run is in the Okabias datasheet, section 8.2.
   * - R2
     - VSS wiring on VG, VGA, BIASF: supply peak -7.5 dB, -29.4 dB to 100 kHz, at range ends.
     - high
     - Output stage at 13 uA, XCF 3.4 pF (Okabias failures, 3.12).
     - okabias_ends psrr
     - Met: -11.8 and -31.9 dB, worst of 20.
   * - R3
     - Wake-up 10.31 us (ss, high passives, 105 C, 1.98 V): bypass XMFD near threshold.
     - high
     - XMFD W=4.2 (Okabias failures, 3.13).
     - okabias_ends wakeup
     - Met: 6.39 us, worst of 12.
   * - R4
     - PD pulses of 5 to 20 ns half powered the macro down: 13.42 us at ss, high passives, 105 C, 1.98 V.
     - high
     - One-shot in the PD buffer (Okabias failures, 4.11).
     - okabias_ends pulse
     - Met: 5.29 us, worst of 12.

5. Review of the start-up shift
===============================

This review was done by reading the netlists and by hand estimates, with no
simulation. It covers the start-up shift (XMPJ, XMNJ and XMCJ), the removal
of the comparator's hysteresis (XMNL3 and XMNH), the weak VG pull-up XMPU,
the new power-down clamps and switched pull-ups, and the slower release of
the power-down buffer. Mismatch is taken from the kit's constants, which are
13.9 mV um for pfet_01v8_lvt, 5.86 for pfet_01v8 and 3.36 for nfet_01v8, per
device over the square root of its area. They give the comparator's pair and
mirror about 10 mV of input sigma, and the amplifier's pair 1.27 mV rather
than the 0.7 mV of finding 9. The release points come from the ideal core
with the kit's pnp figures, which reproduces VA of 0.83 V at ss_cold and
0.58 V at ff_hot.

The review reported these faults.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 20 17

   * - No.
     - Failing case
     - Severity
     - Proposed fix
     - Test or run
     - State
   * - 13
     - At -40 C one threshold now sets both the kick's release and its re-arming, and the comparator's own offset moves it by a factor of 1.65 in QA's current per sigma. At -3 sigma the kick releases at QA = I/135, at 54% of the final current (4.7 uA at ss_cold, 6.2 uA at ff and -40 C), where the pnps' tap difference is 7.2 mV. That is 3.0 sigma of the offset on the amplifier's side (2.4 mV, mostly the PMOS copies at the high node impedance there), so a part with both near 3 sigma, about 1e-5 of parts, rests near half current with KICK partly on, as in finding R1. At +5 sigma the release needs more than QA's 40% share at the operating point, and the kick stays on there.
     - medium
     - Bring the comparator's offset near 5 mV with four times the area in its pair and mirror, with the tail copy sized so that the kick still releases in time (Okabias failures, section 4.9), or restore a hysteresis that releases at two to three replica currents and re-arms at one.
     - A comparator testbench with 30 samples at ss_cold printing its input offset, and equilibria with 30 samples at ss_cold and at ff, -40 C, 1.98 V printing the tap difference at the kick's release, with their ratio printed as a margin in sigma.
     - Open. No second state was found: one DC solution each way in all 90 samples of equilibria in the sign-off run and in all 400 of make mismatch200, and the 60 dc runs with mismatch lie from 8.08 to 12.22 uA. The comparator's own offset was not measured and its margin in sigma is not printed.
   * - 14
     - The shift closes a fast loop of its own. Current into TAPA lifts VA by about 20 mV near the release at -40 C, so QA looks three times larger to the comparator, which partly releases on its own shift. The loop through the comparator (gain near 300), XMNS against the 0.16 uA pull-up (near 300) and XMNJ into TAPA and VA (near 0.2) has a gain of about ten thousand, two poles in the tens of kilohertz at SENSE and KICK and a third of a few megahertz at TAPA through XMI2's gate. By this estimate it has no phase margin, so KICK can hunt, and switch XMNKV's 4 to 6 uA on VG with it, wherever the core lingers near the release, on a slow ramp, in the dwell at 1.2 V or in the state of finding 13.
     - medium
     - Take the shift from TAPB instead, through an NMOS copy of XMPJ's current switched by KICK, so that VA and the comparator do not see it and the kick loop closes only through VG. Restoring the hysteresis alone is not enough, because the lift is about as wide as the old hysteresis at -40 C.
     - A loop testbench that opens KICK between okabias_startup and okabias_core with VG held at the release current at ss_cold, printing that loop's phase margin, and the startup cases at ss_cold and ff_hot (slow ramp, dwell at 1.2 V) printing how often KICK crosses VDD/2 after its first fall.
     - Not seen. A run of the startup testbench's deck at ss_cold with KICK saved (extracted core) shows KICK crossing VDD/2 once up and once down in each start of the slow ramp, the dwell at 1.2 V, the 1 us ramp and the supply dip, and once per release in the power-down pulse case; the loop testbench that opens KICK was not built.
   * - 15
     - In power-down XMNJ (KICK against JN), XMSK (ZN against VBK), XMNKV (KICK against VG), XMPS (VG against VE) and XMT (BIASF against CS) each hold exactly VDD across gate and drain, so any charge that a clamp leaves at release crosses 1.98 V at the top supply. JN is the smallest of these nodes, about 7 fF, and XMCJ (W=1 L=1) turns off onto it while PDH still holds KICK at VSS. With release edges of about 0.1 us its overlap and channel charge still leave JN about 60 mV above VDD by estimate, so XMNJ's gate oxide sees about 2.04 V at a 1.98 V supply. VBK (XSP4, about 17 fF) takes about half of that against XMSK.
     - low
     - Clamp JN and VBK with short minimum devices (W=0.42 L=0.15), as was done for XMZS and XMPWS, or give JN some tens of femtofarads.
     - pd at ff, -40 C, 1.98 V and at ff_hot, printing the largest voltage across any gate through the release edge, with its device.
     - Measured and listed: pd prints the largest gate-oxide voltage with its device. With W=0.42 L=0.5 clamps on JN, MG and VBK it is 2.05 V on the schematic at ff_hot. With the first drawn core it was 2.16 V at XMNJ on entry, where the route of KICK beside PDL pulled KICK below VSS; with the shielded routing it was 2.09 V at XMZS (PDH against ZN) on entry, and with the power-down one-shot it is 2.10 V there (row pd_oxide, unmet and listed).
   * - 16
     - A 20 ns power-down pulse at the operating point now becomes a partial power-down. PDL falls within about 10 ns through XMNB1 and rises again over about 0.1 us, while PDH rises over about 0.1 us and gets only part way, so the PMOS clamps act for most of 0.1 us and the NMOS clamps little and late. XSP3 lifts BIASF toward VDD and XSP2 lifts O1, while VBN keeps XMN7 and XMZD on, so ZN stays low until VBN has decayed through XMNB and the tail is off meanwhile, as in Okabias failures, section 3.6. By estimate VG first falls with XMN7 and then rises with BIASF's charge through XMFD by a few hundred millivolts, so the core overshoots and then loses most of its current before the kick restarts it, and ZN fires within about 0.2 us. No failure is shown by hand, but the startup cases pulse only during the kick.
     - low
     - None proposed before the case is run. If it fails, stretch short PD pulses in the buffer so that PDH always reaches VDD.
     - A startup case with 20 and 50 ns PD pulses at the settled operating point at ss_cold and ff_hot, printing the time to 1% after the pulse (at most 10 us) and the peak output.
     - Met: see R4 (rows pulse_recovery and pulse_recovery_ends, 5 to 50 ns).
   * - 17
     - KICK now runs from okabias_startup into the drawn core, but its wire-load estimate is still the 3 fF inside okabias_startup. XMNJ's gate (about 14 fF) and the route between the blocks add a third to a half to KICK's capacitance, so with 0.16 uA of pull-up at ss_cold KICK re-arms after a collapse that much slower than the 0.5 us that the start-up's sizing assumes.
     - low
     - Add a wire-load estimate for the route on KICK and recheck the rise time.
     - wakeup at ss_cold printing KICK's rise to VDD/2 after release.
     - Met: KICK's route inside the core is now extracted with the core. Wake-up takes 4.51 us at ss_cold. At commit 45731fd KICK rose past VDD/2 about 0.2 us after release there (hand run of the wakeup deck with KICK saved); the power-down one-shot now starts the release once PX has refilled.

The same reading found these sound. With KICK high the shift at TAPA is one
sixteenth of VA, which beats three sigma of the amplifier's offset above
about 0.4 to 0.5 uA. Below that the output stage is a diode through XMON
while ZN is high, or is limited by XMPL to about four core currents, and
both stay under XMNKV's 4 to 6 uA, so no state remains below the release. At
the nominal release (QA = I/30) the pnps' own tap difference is 12 to 15 mV
at ss_cold, ff_hot, tt and the crossings, seven to nine sigma of the offset
on the amplifier's side. Because the shift fades only as that difference
grows, the least drive is at the end of the fade. At ss, -40 C and 1.62 V
XMNJ needs about 0.9 V of gate drive above TAPA and has 1.2 V, and XMPJ
keeps 0.3 V across it. With KICK low, XMNJ sits 0.3 V below its source
against a threshold near 0.45 V at ff and 105 C, so its leakage stays under
a picoampere and its error at TAPA under a microvolt. At the operating point
VA exceeds VE by 50 mV at -40 C and 94 mV at 105 C. In power-down every node
of the start-up and amplifier is held at a rail, WK0, WK1 and ZS at VDD
through their long devices, and the new clamps add only leakage to the
power-down current. A fast dip from 1.8 to 1.2 V and back keeps every gate
under 1.98 V, because VG follows VDD through the sources' gate capacitance
and KICK is low when the dip starts from the operating point. SENSE, left
high when the comparator's tail collapses in the dip, is pulled down by
XMNL2 with DN's decaying current about seven times faster than DN falls, so
the kick re-arms within a few hundred nanoseconds. The eight sinks and their
reference add only gate load to VG and stay outside the start-up loop. Note
that removing XMNL3 and XMNH undoes part of the fix of finding 2, so its
startup cases and the dc comparison need to be run again. The equilibria
testbench's comments and the Okabias datasheet, section 3.2, still describe
the hysteresis.

6. Repairs after the first landing
==================================

A review of the first landing found the faults below in the measurements,
the power-down and the testbenches. The states here and in section 5 come
from the runs named in section 7.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - L1
     - The noise testbench's list of largest contributions left out every MOS device, so it named resistor segments while the amplifier's current sources dominate.
     - medium
     - The noise post adds each device's own sources in power, checks each device's total against its parts and all devices against the total output noise, and prints the largest by device.
     - noise at every corner; known-answer test on tests/cases/noise_devices.txt
     - Met: the list at tt names the amplifier's current sources first on the schematic (XMN1 15.59 and XMN2 15.58 pA/rtHz of 25.89, ``signoff sim signoff/okabias.toml noise --corner tt --schematic``); with the extracted core the same devices appear as their drawn fingers. The known-answer test passes.
   * - L2
     - wakeup and idd judged settling against the record's own last sample, so a flat 20 pA record read 0.00 us and a wake into 1.8 uA read 1.38 us, both met, and idd read a dead macro's current as met.
     - high
     - Each deck runs its own power-up transient, and both posts fail unless every output's final current lies within 7 to 13 uA and within 1% of that settled value.
     - wakeup at every corner and idd at tt; known-answer tests of a flat 20 pA record and of a wake into 1.8 uA, both of which must fail
     - Met: wakeup passes at every corner and idd at tt (wake-up 2.46 to 4.51 us, and every output's final current within 1% of the settled power-up), and the known-answer tests of the flat record and of the wake into 1.8 uA fail as they must.
   * - L3
     - Power-down left nodes off the rails (VBK at 2.39 V and SP6 at 2.43 V at ff_hot, VE near 0.2 V, BF1 at -0.53 V, HYS, KICK and ZN near -0.4 V), with 2.64 V across XMSK's gate at ff, -40 C and 1.98 V.
     - high
     - Clamps on every node that floats, long pull-ups that rest at VDD behind a short switch, filter gates on VDD, slow release edges (Okabias failures, sections 3.9 and 3.10).
     - pd at every corner, which fails on any node of the macro more than 50 mV from a rail at the end of its dwell and prints the largest voltage across any gate oxide through entry and exit (row pd_oxide, at most 1.98 V)
     - Rails met: every node lies within 50 mV of a rail in power-down at every corner. pd_oxide unmet and listed: 2.10 V at ff_hot (XMZS, PDH against ZN on entry), 1.92 V at tt and 1.74 V at ss_cold.
   * - L4
     - The amplifier's offset against supply came from two operating points with no check against a settled transient, so a low state there would pass unseen.
     - medium
     - The amp testbench runs a settled power-up at the corner supply, at 1.62 V and at 1.98 V, and its post fails unless each operating point agrees with it (outputs within 1%, taps within 0.1 mV).
     - amp at ss_cold and ff_hot (rows amp_tail and amp_offset_supply)
     - Met: every operating point agrees with its settled power-up at ss_cold and ff_hot; tail margin 0.33 V at ss_cold, offset slope 0.0126 to 0.0145 mV/V.
   * - L5
     - At tt, 2 of 30 mismatch samples of the dc testbench stopped without a solution in the compliance sweep.
     - medium
     - The fallback operating point saw a supply of 0 V, and a dc sweep re-solved its first point into a false state. The supply is a flat pwl with a ramp set by alter, and the compliance range is a slow ramp inside the settled transient (Okabias failures, sections 5.5 and 5.6).
     - dc at every corner point and with 30 samples at ss_cold and ff_hot
     - Met: no dc run stopped, at any corner point or in any of the 60 mismatch runs. Four runs (ss_cold samples 4, 5, 14 and 15) still needed the transient fallback and agreed with their settled transients within 0.5%.
   * - L6
     - The wakeup and startup testbenches' operating points needed ngspice's transient fallback, which hints at nodes that float in power-down.
     - low
     - The clamps of L3. The datasheet names the nodes held in power-down.
     - pd (rails), and the run logs of wakeup and startup, which are searched for the fallback
     - Met: no node floats in power-down (L3), and none of the wakeup and startup runs of the sign-off run needs the transient fallback. The datasheet (section 3.3) lists the nodes held in power-down.
   * - L7
     - Nothing stated the output pins' capacitance. The supply sensitivity has a maximum near the core loop's crossover, at a few megahertz, and rises again toward 100 MHz.
     - low
     - The pin testbench prints the capacitance into IOUT0 at 10 and 100 MHz, and the datasheet states it.
     - pin at every corner
     - Stated: 2.41 fF at 10 MHz at tt and 2.37 to 2.49 fF over the three corners (``signoff sim signoff/okabias.toml pin --corner tt,ss_cold,ff_hot``), the device capacitance of the schematic sinks with no wire. The drawn core does not touch the output pins.

7. Runs
=======

Unless a row names another run, a state above comes from the CI run of a
clean clone at commit 53ffb58 on 2026-12-27 (``signoff run`` on
signoff/okabias.toml, signoff/okabias_core.toml and
signoff/okabias_ends.toml), with the extracted core and the start-up block,
the sinks and the PD driver from their schematics. The 200-sample runs are
those of ``make mismatch200`` (Okabias datasheet, section 8.2).

8. Review of the plan's second revision
=======================================

The Okabias design review of the plan, section "Second revision", numbers
its findings on from 13. The two below bear on the power-down one-shot and
on the wake-up it delays; they are labelled P13 and P14 here, as sections 2
and 5 use other numbers.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 20 17

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - P13
     - A 20 ns PD pulse lifts PDH only part way, so some pulse width leaves the start-up short of a reset.
     - high
     - The planned bypass delay was not built (no filter on VGN, finding 3). The one-shot turns every pulse that sets it into a full power-down (row R4).
     - pulse at every corner and pulse_recovery_ends (signoff/okabias_ends.toml), 5 to 50 ns; startup (slow ramp, dwell at 1.2 V, dip to 1.1 V)
     - Met: 1.99 to 4.91 us at the three corners, 1.99 to 5.29 us at the range ends; startup met at every corner.
   * - P14
     - Added charge on VG, BIASF and the sink bus lengthens the wake-up at ss, 105 C, 1.98 V.
     - high
     - Kick and charging paths sized with the copies; the one-shot adds PX's refill, 128 to 281 ns.
     - ``make crossings``, wake-up at every crossing at most 8 us
     - Met: 3.34 to 3.83 us at the six crossings (``make crossings`` at commit 53ffb58).
