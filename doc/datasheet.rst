.. ============================================================================
.. datasheet.rst   Okabias datasheet
.. ============================================================================

==================================================
Okabias: eight 10 uA temperature-compensated sinks
==================================================

1. Description
==============

Okabias is a SKY130 hard macro that sinks eight matched 10 uA bias currents.
Each branch of a self-biased core carries VT ln(8)/R1 through a 1:8 pair of
pnp_05v5_W3p40L3p40 transistors plus VEB/R2, so the rising PTAT term and the
falling VEB term cancel to first order. R1 and R2 are strings of one
res_high_po unit segment, so the resistor's temperature coefficient and its
contact heads enter both terms alike, and the ratio R2/R1 = 13 was chosen for
the least departure from the 27 C value. A two-stage Miller amplifier with a
pfet_01v8_lvt input pair on taps of R2 holds the two core nodes equal. PMOS
copies of the branch current feed eight NMOS wide-swing cascode sinks.
The core and its amplifier are drawn (section 6); the start-up block and the
sinks are not drawn yet and are simulated from their schematics.

2. Pins
=======

The macro has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.62 to 1.98 V core supply
   * - VSS
     - ground
     - ground and substrate, collector of every pnp
   * - PD
     - input
     - power-down, asserted high, CMOS level from 1.8 V logic
   * - IOUT0 to IOUT7
     - output
     - 10 uA sinks, compliance 0.5 V to VDD

Each output pin presents 2.41 fF at 10 MHz at tt, and 2.37 to 2.49 fF over
the three corners (pin testbench, ``signoff sim signoff/okabias.toml pin
--corner tt,ss_cold,ff_hot``). This is the device capacitance of the
cascode's drain from the schematic sinks, with no wire, because the sinks
and the top-level routing are not drawn. The drawn core does not touch the
output pins. The supply sensitivity to 100 MHz
is set by the charge that this capacitance passes, so the drawn sinks must not
raise it.

3. Operation
============

3.1 Core and amplifier
----------------------

MPA and MPB drive node A (one pnp unit in parallel with R2A) and node B (R1
in series with eight pnp units, in parallel with R2B). The amplifier compares
the mid-taps of R2A and R2B (k = 0.5), so its pfet_01v8_lvt pair keeps
headroom at 1.62 V both hot and cold. Its first stage is a folded cascode
with a PMOS mirror load, referred to VDD, and it drives a PMOS common-source
output stage. The Miller capacitor, with a series resistor that moves its
zero into the left half plane, joins that stage's gate to VG. Above the
loop's crossover the output stage then acts as a diode from VDD, so the gates
of the PMOS sources follow the supply. The amplifier's tail and bias copies
take their gate from VG through a low-pass filter, so the amplifier is biased
by the core itself.

3.2 Start-up and power-down
---------------------------

PD is buffered into PDH and PDL inside the start-up block. On entry PDL
falls in about 3 ns and PDH rises in 22 to 44 ns. Release is slow on
purpose: PDL rises in 36 to 61 ns and PDH falls in 16 to 21 ns (10 to 90%,
pd testbench of the sign-off run), so that the clamps' channel charge flows
back to the rails while they still conduct. In power-down VG and every PMOS gate go
to VDD, every NMOS gate goes to VSS, the outputs are off, and no device path
joins VDD to VSS. Every node between devices that are all off in power-down
has its own clamp, so no node floats. The table below lists those nodes.

.. list-table::
   :header-rows: 1

   * - Block
     - Nodes held in power-down
     - Rail
   * - okabias_amp
     - VBK, SP6, BF1, BF2, BIASF, MG, O1 (and ZS through XMZU)
     - VDD
   * - okabias_amp
     - VBN, VBC, CS, D1, D2, ZN
     - VSS
   * - okabias_core
     - JN
     - VDD
   * - okabias_startup
     - KICK, SENSE, DN, VE, TAIL (WK0 and WK1 through XMPW1 and XMPW2 at VDD)
     - VSS
   * - okabias_sinks
     - IREF, ICAS, NREF, NBIAS, NOUT0 to NOUT7
     - VSS

The pd testbench fails if any node of the macro lies more than 50 mV from a
rail at the end of its power-down dwell, at every corner. None of these nodes
sets the wake-up: on release the clamps let go within about 60 ns, and the
wake-up time is set by the core's start and the sink bias's MIM capacitors
(section 4).

Outside power-down a weak pull-up, which needs no core current, holds KICK
high. KICK turns on a pull-down of VG, and through XMNJ it injects one eighth
of the branch current into TAPA, so that the amplifier sees TAPA above TAPB
and lowers VG with its own gain. A comparator, biased from the core, pulls
KICK low once the unit pnp QA carries more than a replica pnp fed with about
1/30 of the branch current. KICK is analog, so the kick and the shift fade
as QA takes up current, and the comparison acts at DC, so the core cannot
rest in its zero-current state. The comparator has no hysteresis.

3.3 Sinks
---------

IREF enters a diode-connected wide-swing cascode stack whose gate node is
VGN, and ICAS biases the cascode gate VCAS through a diode over a triode
device. Each output is a 60 um2 mirror device under a small cascode whose
single drain finger keeps the pin under 2.5 fF. VGN and VCAS are decoupled by
MIM capacitors to VSS, with no series resistor, for a corner near 0.8 MHz.

4. Electrical characteristics
=============================

The table below gives the figures of the sign-off run of 2026-12-25
(``signoff run signoff/okabias.toml``, in the CI runs of clean clones at
commits 269cafa and cc42c04, which printed the same figures). Every figure comes from transistor-level simulation with
the extracted core (okabias_core, capacitance only) and the start-up block,
the sinks and the PD driver from their schematics. Typical is tt, 1.8 V,
27 C; the corners are ss_cold (ss, 1.62 V, -40 C, high resistance and
capacitance) and ff_hot (ff, 1.98 V, 105 C, low resistance and capacitance).
Every simulation puts 1 TOhm from each node to ground for Newton's method,
which adds 2 pA a node. No figure comes from the model, which is not built.

.. list-table::
   :header-rows: 1
   :widths: 26 26 12 20 16

   * - Parameter
     - Conditions
     - Typical
     - Over the corners
     - Limit
   * - Output current
     - each output, pin from 0.5 V to VDD
     - 9.86 to 9.89 uA
     - 8.66 to 11.50 uA (every corner at -40, 27 and 105 C, 1.62 and 1.98 V)
     - 7 to 13 uA
   * - Output current with mismatch
     - 30 samples each at ss_cold and ff_hot
     -
     - 7.93 to 9.59 uA (ss_cold), 10.49 to 12.41 uA (ff_hot), all 60 runs
     - 7 to 13 uA
   * - DC solutions of the closed loop
     - VG swept down and up, 30 samples at each corner
     - 1
     - 1 each way in all 90 samples
     - exactly 1
   * - Temperature drift
     - largest departure from the 27 C value, -40 to 105 C
     - 0.86%
     -
     - 2% (1% stretch)
   * - Matching
     - sigma of each output less the mean of eight, 30 samples
     - 0.29 to 0.51%
     -
     - 1%
   * - Supply sensitivity, DC to 100 kHz
     - (dI/I)/(dV/V), each output
     - -32.5 dB
     - -33.8 to -32.5 dB
     - -30 dB
   * - Supply sensitivity, to 100 MHz
     - (dI/I)/(dV/V), each output
     - -11.2 dB
     - -11.2 to -10.6 dB
     - -10 dB
   * - Wake-up
     - PD released until each output stays within 1%
     - 5.06 us
     - 3.96 to 5.99 us; 3.79 to 4.18 us in 30 samples at ss_cold
     - 10 us
   * - Recovery from a short power-down pulse
     - 20 ns and 50 ns pulses at the operating point, each output back within 1%
     - 4.26 us
     - 2.77 to 7.31 us
     - 10 us (project row)
   * - Supply current
     - outputs' own current excluded
     - 55.7 uA
     -
     - 80 uA
   * - Power-down current
     - from a transient
     - 0.73 nA
     - 0.64 to 1.09 nA (1.09 nA at ff_hot)
     - 0.5 uA
   * - Largest voltage across a gate oxide
     - power-down entry, dwell and exit
     - 1.92 V
     - 1.74 to 2.09 V (2.09 V at ff_hot, unmet)
     - 1.98 V (project row)
   * - Current after a slow supply ramp
     - each output
     - 9.88 uA
     - 8.69 to 11.39 uA
     - 7 to 13 uA
   * - Loop phase margin
     - double injection between VGA and VG
     - 52.0 degrees
     - 51.2 to 52.1 degrees, crossover 1.20 to 1.68 MHz
     - 45 degrees
   * - Output noise
     - at 10 kHz, from .noise
     - 25.9 pA/rtHz
     - 20.7 to 32.1 pA/rtHz
     - 5 pA/rtHz (stretch, unmet)
   * - Amplifier tail margin
     - VSD above VDSsat, ss_cold
     -
     - 0.33 V
     - 0.1 V (project row)
   * - Amplifier offset against supply
     - input difference per volt of VDD, 1.62 to 1.98 V
     -
     - 0.0089 mV/V (ss_cold), 0.0075 mV/V (ff_hot)
     - 0.86 mV/V (project row)
   * - Output compliance
     - pin voltage set by the testbench load at 10 uA
     - 1.15 V
     - 0.79 V at ss_cold
     - 0.5 V (project row)

At tt the noise bench with the core's schematic
(``signoff sim signoff/okabias.toml noise --corner tt --schematic``) names
the amplifier's current sources XMN1 and XMN2 as the largest contributions,
15.6 pA/rtHz each of 25.9, then the sink XMN0 and the reference XMNR at 4.8
each and the 104 R2 segments at 7.2 together. With the extracted core the
same total comes out, and the current sources appear as their drawn fingers.

5. Curves
=========

The curves below come from the typical corner (tt, 1.8 V, 27 C) with the
extracted core, from the run of ``make typical`` followed by ``make plots``
on 2026-12-25, with the circuit and layout of the sign-off run (commit
269cafa). The start-up block and the sinks are simulated from their
schematics.

.. image:: plots/tempco.png
.. image:: plots/psrr.png
.. image:: plots/wakeup.png
.. image:: plots/loop.png

6. Layout
=========

The core (okabias_core, with the amplifier drawn flat inside it) is drawn by
layout/okabias_core.tcl, which places the kit's generated devices and joins
them with straight metal runs (``make layout``). It occupies
75123 um2. The matching structures are these:

- the nine pnp units as a 3 by 3 common centroid with QA in the middle, in a
  ring of 16 dummy units tied to VSS;
- R1, R2A and R2B segments in the common-centroid row given in the core's
  netlist, with dummies at both ends;
- MPA, MPB and MPR as one 12-finger device in the order A B R R B A;
- the amplifier's input pair in halves, in the order A B B A.

The drawn core has no DRC error in either rule deck (KLayout's and Magic's)
and matches its schematic in LVS (``signoff run signoff/okabias_core.toml``,
same run). Its bench core prints 9.87 uA at tt (8.69 uA at ss_cold, 11.37 uA at ff_hot) uA sourced from IREF into a
diode-connected nfet_01v8; that row stays open until the start-up block is
drawn, because signoff judges it with the start-up's schematic.

.. image:: plots/okabias_core_layout.png

7. Verification
===============

7.1 Corners and mismatch
------------------------

Every row of section 4 is judged by ``signoff run`` at tt, ss_cold and
ff_hot, the rows over temperature and supply at -40, 27 and 105 C and at
1.62 and 1.98 V at each corner. The rows with mismatch use fixed seeds: 30
samples at tt for matching, 30 at ss_cold and ff_hot for the output current,
30 at ss_cold for the wake-up, and 30 at each of the three corners for the
count of DC solutions of the closed loop (equilibria testbench).

7.2 Mismatch with 200 samples
-----------------------------

``make mismatch200`` runs the dc and equilibria testbenches with 200 samples
each at ss_cold and ff_hot. It is not part of CI. Its results are below
(run of 2026-12-25 with the circuit of the sign-off run and the first drawn
core, before its routing was shielded; routing capacitance does not move a
DC figure, and the operating-point checks compare DC points).

The table below gives the results, failures included.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Testbench
     - ss_cold, 200 samples
     - ff_hot, 200 samples
   * - equilibria: DC solutions, VG swept down and up
     - exactly 1 each way in all 200
     - exactly 1 each way in all 200
   * - dc: each output, 0.5 V to VDD
     - 7.38 to 10.32 uA in 197 runs; 3 runs stopped (below)
     - 9.93 to 12.41 uA in 199 runs; sample 48 reaches 13.44 uA, over the 13 uA limit
   * - dc: operating point against the settled transient
     - 197 within 0.5%; samples 25, 74 and 150 off by 2.5%, 41% and 0.6%
     - all 200 within 0.5%

In the three runs at ss_cold that stopped, Newton's method failed and
ngspice's transient fallback gave the operating point, while the settled
power-up transients and the compliance ramps of the same runs lie from 8.1
to 9.2 uA (Okabias failures, section 5.8). The output above 13 uA at ff_hot
is about three sigma of the offset and copy mismatch above the nominal
11.4 uA, and stays listed (Okabias failures, section 3.11).

7.3 Crossings
-------------

``make crossings`` runs each block's shortest testbench once at the crossings
of the specification's ranges, with the rows that apply to it. It is not part
of CI. Its results are below (``make crossings`` on 2026-12-25 at commit 269cafa, the same circuit and layout as the sign-off run).

The table below gives, for each crossing, the core's current into the
reference diode (core), the output current over the compliance range (dc),
the wake-up (wakeup), the amplifier's tail margin and offset slope (amp),
the start-up block's settling after release (startup_block, tset less the
10 us release time) and the sinks' supply sensitivity to 100 kHz
(sinks_block). Every figure comes from the extracted core with the start-up
block and the sinks from their schematics, and every row that applies is
met.

.. list-table::
   :header-rows: 1
   :widths: 22 11 15 10 16 12 14

   * - Crossing
     - core (uA)
     - dc (uA)
     - wakeup (us)
     - amp (V, mV/V)
     - startup_block (us)
     - sinks_block (dB)
   * - ss, -40 C, 1.62 V, res and cap low
     - 11.57
     - 11.56 to 11.58
     - 3.06
     - 0.30, 0.013
     - 3.8
     - -48.1
   * - ff, 105 C, 1.62 V, res and cap high
     - 8.54
     - 8.52 to 8.56
     - 8.42
     - 0.82, 0.006
     - 9.3
     - -50.4
   * - sf, 27 C, 1.8 V
     - 9.86
     - 9.85 to 9.88
     - 2.98
     - 0.60, 0.010
     - 3.3
     - -48.9
   * - fs, 27 C, 1.8 V
     - 9.88
     - 9.87 to 9.90
     - 5.38
     - 0.85, 0.006
     - 6.1
     - -50.8
   * - ff, -40 C, 1.98 V
     - 9.72
     - 9.71 to 9.77
     - 2.59
     - 0.83, 0.011
     - 2.2
     - -45.3
   * - ss, 105 C, 1.98 V
     - 9.87
     - 9.85 to 9.88
     - 9.58
     - 1.00, 0.005
     - 9.4
     - -53.8

The wake-up at ss, 105 C and 1.98 V, 9.58 us against 10 us, has the least
margin of any figure here. The slow, hot corner with high supply is not one
of the locked corners, so it is named here for the integrator.

7.4 Planted faults
------------------

Each planted fault is a patch in tests/faults applied to a copy of the
project by ``signoff run``, and each must fail the check it names.

.. list-table::
   :header-rows: 1

   * - Fault
     - What it breaks
     - Must fail
     - Result
   * - r2_miscounted
     - R2 typed with 42 segments instead of 52, in the netlist and the drawn core
     - drift
     - caught: drift fails at tt
   * - miller_missing
     - the Miller capacitor left out of the amplifier, in the netlist and the drawn core
     - stability
     - caught: stability fails at every corner
   * - start_no_default_kick
     - the weak pull-up that arms the kick without core current left out
     - startup
     - caught: startup fails, 26 of its 30 values outside 7 to 13 uA
   * - pnp_unstrapped
     - one of the eight QB units drawn without its emitter strap
     - LVS of okabias_core
     - caught: LVS of okabias_core fails

7.5 Design review
-----------------

The faults found by reviews and by the design's own runs, with their tests
and states, are listed in the Okabias design review. The failures met during
design, with their causes and fixes, are in Okabias failures.

8. Open items
=============

The items below are not met or not built yet. Each stands in the project's
pending list with its reason.

- Largest voltage across a gate oxide: 2.09 V at ff_hot against 1.98 V, on
  power-down entry, where edges couple tens of millivolts past the rails
  into devices that already hold VDD across their oxide. Three attempts are
  recorded; every node sits at a rail in power-down.
- Output noise at 10 kHz is 20.7 to 32.1 pA/rtHz against the stretch goal of
  5 pA/rtHz. The amplifier's current sources dominate, so its redesign comes
  after the specification is built.
- The Python model of errors and noise, its block benches and its agreement
  with the transistors are not built.
- The core-current row of the drawn core stays open until the start-up block
  is drawn, because signoff judges it with the start-up's schematic. Its
  figures are inside the limits.
