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
and the specification followed later, and section 4 holds a fault that the
design's own sign-off runs found. Each fault below is stated as the case
that fails, with its severity, the fix taken, the testbench or run that
covers it, and its state in the latest run. Testbench names refer to
signoff/okabias.toml. Every figure is from the schematic, in the sign-off
run of 2026-12-25 (``signoff run signoff/okabias.toml``), unless the row
names another run.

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
     - Met: the held case settles at every corner. wakeup_mismatch met in all 30 samples at ss_cold, 3.46 to 3.69 us. A low-current state at 4.8 uA that the comparator sees but the kick cannot end was found later (section 4).
   * - 2
     - A start-up that turns itself off lets the core fall back on a slow ramp at ss_cold, and after release VG = VDD is also a DC solution, so benches built on .op are ambiguous.
     - high
     - The start-up stays armed with hysteresis and acts at DC outside power-down.
     - startup cases at every corner (slow ramp, dwell at 1.2 V, 1 us ramp, 20 ns PD pulse during the kick, dip to 1.1 V); dc compares its .op with a settled power-up transient
     - Met: every case settles at tt, ss_cold and ff_hot. The dc operating point agrees with the settled transient within 0.5% at all 19 corner points and in 59 of 60 mismatch runs; the miss, and two low states of the compliance sweep's copy, are section 4.
   * - 3
     - A VCAS filter outside the wake-up bypass leaves the cascodes off 10 us after release at every corner.
     - high
     - No series resistor on VGN or VCAS. Both are decoupled by MIM at their diodes, now with a corner near 0.8 MHz, and no bypass is built.
     - wakeup from the power-down state with no .ic, printing VGN and VCAS 1 us after release
     - Met: 2.73 us (tt), 3.59 us (ss_cold), 5.86 us (ff_hot). One microsecond after release VGN stands at 1.0 to 25% and VCAS at 1.6 to 40% of their final values.
   * - 4
     - With the amplifier inside the core and VG a single net, the loop has no break point and the stability row cannot be measured.
     - high
     - okabias_core has separate pins VGA and VG, joined at the top level.
     - loop at every corner, printing phase margin, crossover and low-frequency phase
     - Met: phase margin 60.8 (ff_hot) to 66.8 degrees (ss_cold), crossover 1.34 to 1.97 MHz.
   * - 5
     - Supply rejection had no budget: a VSS-referred output stage leaves every PMOS source exposed above crossover, and offset that moves with VDD reaches the output.
     - high
     - Crossover of 1 MHz or more, PMOS gates referred to VDD above it, offset moving under 0.86 mV/V, under 10 fF from VDD to VGN and VCAS.
     - psrr at every corner; amp_offset_supply row at ss_cold and ff_hot; crossover printed by loop
     - Met: -38.6 dB or less from DC to 100 kHz and -12.7 dB or less to 100 MHz; offset slope 0.008 mV/V; crossover 1.34 to 1.97 MHz.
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
     - tempco at tt; the model's block benches and its sag test
     - Drift met at tt (0.86%). The model, its block benches and its sag test are not built yet (listed).
   * - 8
     - A filter resistor on the sink bias adds gm times its own noise, and the amplifier needs about 12 uA for 15 nV/rtHz.
     - medium
     - No series resistor on the sink bias; amplifier budget raised.
     - noise, printing the largest contributions by device at 10 kHz
     - Measured: the noise testbench prints the six largest contributions at 10 kHz; the total is the stretch row of finding 11.
   * - 9
     - At ff_hot the nominal core gives 11.5 to 11.6 uA, and with offset and PMOS copy mismatch at 3 sigma the output nears 13 uA, while CI judges iout without mismatch.
     - medium
     - Offset sigma 0.7 mV (240 um2 lvt pair), PMOS copy sigma 0.7% (120 um2).
     - iout_mismatch (dc with 30 samples at ss_cold and ff_hot)
     - ff_hot: 29 of 30 samples within 7 to 13 uA (10.18 to 11.97 uA). ss_cold: 28 of 30 (7.60 to 9.31 uA). The three others rest in the state of section 4. Listed as unmet.
   * - 10
     - Narrow R2 tap dividers mismatch by about 0.4%, which is 2.7% sigma at the output.
     - medium
     - Tap halves 1.41 um wide in a common-centroid row; R1 set for 9.8 to 10 uA at tt.
     - iout_mismatch as in 9; match0 to match7 (30 samples at tt); the model's 3-sigma output (not built)
     - Matching sigma 0.29 to 0.48% of the mean at tt. The model's 3-sigma output is not built yet (listed).
   * - 11
     - The R2 taps put about 6.3 pA/rtHz into the core current at 10 kHz, and an unfiltered sink bias passes it on, so the noise stretch row cannot be met without a filter near 300 Hz.
     - medium
     - The stretch row stays printed as unmet until a MOS filter of about 25 MOhm, bypassed on every start, is added after the binding rows.
     - noise at every corner
     - Stretch row unmet: 20.8 (ss_cold) to 32.0 (ff_hot) pA/rtHz; the filter is not built (listed).
   * - 12
     - The drift figure is negative at both ends, so a signed figure meets its max by its sign, and a 5 K sweep from -40 C misses 27 C.
     - medium
     - tempco prints the largest absolute departure and sweeps in 1 C steps.
     - tempco; known-answer tests of the drift measurement in tests/test_figures.py
     - Met: 0.86% at tt; the drift tests pass.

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
     - Met: 60.8 (ff_hot) to 66.8 degrees (ss_cold). At tt, loop_plain reads 82.1 degrees against 63.7 from double injection (make blocks, schematic, 2026-12-25).
   * - S3
     - A VG-to-VDD capacitor with a VSS-referred first stage and an NMOS output stage holds VG to VSS up to the second pole, which fails supply rejection near 1 MHz.
     - high
     - The capacitor option was never built: a folded first stage referred to VDD drives a PMOS output stage, with the Miller capacitor from its gate to VG.
     - psrr at every corner
     - Met: -38.6 dB or less below 100 kHz and -12.7 dB or less to 100 MHz.
   * - S4
     - A diode-connected pfet_01v8 load on 1.62 V holds the pins near 0.3 V at ss_cold, under the 0.5 V compliance floor, so benches there judge a sink out of saturation.
     - medium
     - The load mirror is a diode-connected pfet_01v8_lvt (W=10 L=1); every loaded bench fails when a pin sits under 0.5 V.
     - load_pin row at every corner; the pin guard in measure/post.py
     - Met: the lowest pin is 0.79 V at ss_cold, and every loaded bench checks its pins.

4. Found in the sign-off runs
=============================

The design's own runs found this fault after both reviews.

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
     - None kept yet. Six fixes were tried (Okabias failures, section 3.8); each either left the state or gave the operating point a second state elsewhere. The most promising fix is an output-stage limit that the start-up lowers.
     - iout_mismatch (30 samples at ss_cold and ff_hot, operating point against settled transient)
     - Open and listed: 3 of 60 runs (ss_cold samples 8 and 12 at 4.8 and 4.1 uA, ff_hot sample 18 at 1.8 uA); the other 57 lie from 7.60 to 11.97 uA.
