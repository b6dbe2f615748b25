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
sinks are not drawn yet and are simulated from their schematics. A Python
model predicts the output current against temperature, its spread and its
noise from block testbenches of the core (section 7). The macro holds no
standard cells: PD is buffered by a transistor-level one-shot inside the
start-up block (section 3.3), so there is no logic testbench and no
OpenROAD flow.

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
output pins. The supply sensitivity has a maximum near the core loop's
crossover, at a few megahertz, and rises again toward 100 MHz, the edge of
the specified band (sections 5 and 8.4).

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
of the PMOS sources follow the supply. The output stage runs at 13 uA, so
that near the crossover its conductance holds VG to VDD against the wiring
capacitance from VG to VSS. The amplifier's tail and bias copies take their
gate (BIASF) from VG through a low-pass filter into 3.4 pF, so the amplifier
is biased by the core itself.

3.2 Sinks
---------

IREF enters a diode-connected wide-swing cascode stack whose gate node is
VGN, and ICAS biases the cascode gate VCAS through a diode over a triode
device. Each output is a 60 um2 mirror device under a small cascode whose
single drain finger keeps the pin under 2.5 fF. VGN and VCAS are decoupled by
MIM capacitors to VSS, with no series resistor, for a corner near 0.8 MHz.

3.3 Power-down
--------------

PD is buffered into PDH and PDL inside the start-up block. A one-shot comes
first: PD sets node PY and empties the timer node PX, and PY holds itself
through PDL while PX refills through a weak source into about 130 fF of
gate. Every pulse that sets PY therefore powers the macro down in full for
110 ns or more (117 to 321 ns after pulses of 5 to 50 ns in hand runs of the
pulse testbench at tt, ss and ff), and a shorter pulse moves PDL only part
way while PDH stays near VSS. A longer power-down also ends only once PX has
refilled, 128 to 281 ns after PD falls. With PD low, PX sits
at VDD and the hold path is open, so the buffer has one DC state. On entry PDL
falls in about 3 ns and PDH rises in 23 to 44 ns. Release is slow on
purpose: PDL rises in 39 to 65 ns and PDH falls in 18 to 22 ns (10 to 90%,
and 128 to 281 ns from PD's fall to PDL's half-way point, pd testbench of
the CI run at commit 53ffb58 at tt, ss_cold and ff_hot), so that the
clamps' channel charge flows back to the rails while they still conduct. In power-down VG and every PMOS gate go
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
     - PY, PYA, PXS (and WK0 and WK1 through XMPW1 and XMPW2)
     - VDD
   * - okabias_startup
     - KICK, SENSE, DN, VE, TAIL, PDB, PX, PYN
     - VSS
   * - okabias_sinks
     - IREF, ICAS, NREF, NBIAS, NOUT0 to NOUT7
     - VSS

The pd testbench fails if any node of the macro lies more than 50 mV from a
rail at the end of its power-down dwell, at every corner. On release PX
refills first, and then the clamps let go within about 60 ns; the wake-up is
then set by the core's start, the sink bias's MIM capacitors and the
amplifier's filtered bias BIASF (section 3.4).

3.4 Wake-up
-----------

On release the one-shot's timer node PX refills, the clamps let go within
about 60 ns, the start-up block's kick brings the core up, and the sink bias
nodes VGN and VCAS charge their MIM capacitors. Until the amplifier's bias
is up, node ZN holds the bypass XMFD on, which ties BIASF to VG past the
bias filter. Once ZN falls, whatever difference is left between BIASF and
VG settles through the filter, and the outputs sit slightly high until it
has. At ss, 105 C and 1.62 V, the latest case of section 8.4, about 25 mV
was left at commit 45731fd (a hand run of the wakeup testbench with BIASF
and VG saved).

Each output is within 1% of its final value 2.46 us (ff_hot) to 4.51 us (ss_cold) after PD falls at the
three corners of section 4, and 2.46 to 6.39 us at the ends of the supply and
temperature ranges at every corner (section 8.4). Each is within 1% of its
value before a power-down pulse of 5, 10, 15, 20 or 50 ns 1.99 us (ff_hot) to 4.91 us (tt) after the
pulse at the three corners of section 4, and 1.99 to 5.29 us at the ends of the
ranges (section 8.4). A power-down pulse of any length is therefore safe: a
pulse too short to set the one-shot moves PDL only part way while PDH stays
near VSS (in hand runs at ss, 105 C, 1.98 V and ff, -40 C, 1.98 V pulses of
up to 1.8 ns and 0.7 ns moved the outputs by more than 1% for at most
0.92 us), and any longer one becomes a full power-down of 110 ns or more,
from which the macro wakes as from any other.

3.5 Start-up
------------

Outside power-down a weak pull-up, which needs no core current, holds KICK
high. KICK turns on a pull-down of VG, and through XMNJ it injects one eighth
of the branch current into TAPA, so that the amplifier sees TAPA above TAPB
and lowers VG with its own gain. A comparator, biased from the core, pulls
KICK low once the unit pnp QA carries more than a replica pnp fed with about
1/30 of the branch current. KICK is analog, so the kick and the shift fade
as QA takes up current, and the comparison acts at DC, so the core cannot
rest in its zero-current state. The comparator has no hysteresis.

4. Electrical characteristics
=============================

Every figure of this section comes from the CI run of a clean clone at
commit 53ffb58 (``signoff run signoff/okabias.toml`` on 2026-12-27),
simulated with the extracted core (okabias_core, capacitance only) and the
start-up block, the sinks and the PD driver from their schematics. Typical is tt, 1.8 V, 27 C;
the corners are ss_cold (ss, 1.62 V, -40 C, high resistance and capacitance)
and ff_hot (ff, 1.98 V, 105 C, low resistance and capacitance). Each row is
judged at the corners in its column heads; the row iout also spans -40, 27
and 105 C and 1.62 and 1.98 V at each corner, and the rows with samples use
fixed seeds. Every simulation puts 1 TOhm from each node to ground for
Newton's method, which adds 2 pA a node. The model row compares the model
with the transistors (section 7); every other figure is from the
transistors alone. The supply rows hold with each output's load mirror on
the macro's own VDD; with the mirrors on a separate quiet supply the
sensitivity to 100 kHz fails -30 dB at ff with high resistors and
capacitors, -40 C and 1.98 V.

.. include:: characteristics.rst

The noise row is a stretch goal and is not met. At tt the noise testbench
with the core's schematic (``signoff sim signoff/okabias.toml noise
--corner tt --schematic``) names the amplifier's current sources XMN1 and
XMN2 as the largest contributions, 15.6 pA/rtHz each of 25.9, then the sink
XMN0 and the reference XMNR at 4.8 each and the 104 R2 segments at 7.2
together. The model's sum of block contributions agrees (section 7.3).

5. Typical curves
=================

The curves below are drawn by ``doc/plots.py`` from the sign-off run of
section 4, with the extracted core.

Output current against temperature at each corner, the mean of the eight
outputs from the macro's own sweep (solid) with the model's prediction
(dashed):

.. image:: plots/tempco.png

Supply sensitivity of the worst output against frequency, with the limits:

.. image:: plots/psrr.png

Wake-up of the eight outputs after PD is released:

.. image:: plots/wakeup.png

Output current noise of IOUT0 against frequency, from .noise:

.. image:: plots/noise.png

Deviation of each output from the mean of eight in the 30 mismatch samples
at tt, and the output currents of the 30 samples at ss_cold and ff_hot:

.. image:: plots/mismatch.png

Loop gain of the error amplifier around the core, from double injection
between VGA and VG:

.. image:: plots/loop.png

6. Layout
=========

The core (okabias_core, with the amplifier drawn flat inside it) is drawn by
layout/okabias_core.tcl, which places the kit's generated devices and joins
them with straight metal runs (``make layout``). It occupies
78453 um2. The matching structures are these:

- the nine pnp units as a 3 by 3 common centroid with QA in the middle, in a
  ring of 16 dummy units tied to VSS;
- R1, R2A and R2B segments in the common-centroid row given in the core's
  netlist, with dummies at both ends;
- MPA, MPB and MPR as one 12-finger device in the order A B R R B A;
- the amplifier's input pair in halves, in the order A B B A.

The drawn core has no DRC error in either rule deck (KLayout's and Magic's)
and matches its schematic in LVS (``signoff run signoff/okabias_core.toml``
in the CI run at commit 53ffb58). Its testbench core prints 9.88 uA at tt,
8.69 uA at ss_cold and 11.37 uA at ff_hot, sourced from IREF into a diode-connected
nfet_01v8. That row stays open until the start-up block is drawn, because
signoff judges it with the start-up's schematic.

.. image:: plots/okabias_core_layout.png

7. Model
========

7.1 Equations
-------------

The model (model/okabias.py) solves the core at each temperature from block
figures. MPA's current I_A feeds the unit pnp QA and R2A; MPB's copy
c_B I_A feeds R2B and R1 in series with the array of eight; the amplifier
holds TAPB at TAPA plus its offset V_OS:

    I_A = I_QA + I(R2A)                  VA = VEB1(I_QA, T)
    VB  = R1 I_R1 + VEB8(I_R1, T)        I_R1 = c_B I_A - I(R2B)
    k_B VB = k_A VA + V_OS
    IOUT = s c_R I_A

where k_A and k_B are the shares of R2A and R2B below their taps, c_R is
MPR's current over MPA's and s the sinks' output over IREF. With no error
terms this is I = VT ln(8)/R1 + VEB/R2. The model prints the drift it
predicts, the ratio R2/R1, the ratio that would give the least drift and
that least drift (the curvature floor of the kit's pnp and resistor), the
one-sigma output spread from the mismatch of each block figure carried by
the core's own sensitivities, and the output noise at 10 kHz summed from
the blocks' contributions (the amplifier's input noise, each PMOS source's
drain noise, the sinks' own noise, 4kTR of R1 and of each half of R2, and
2qI of the pnps).

7.2 Block testbenches
---------------------

One command testbench, model (``python3 -m model.bench``), runs at each
corner. It finds the core's parts in the netlist that signoff hands it (the
extracted core, or the schematic with ``--schematic``), so a change to the
core or its layout reaches the model, and simulates them through the
corner's header:

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Testbench
     - Devices
     - Figures
   * - pnp and resistors
     - QA and the array of eight at 2.5, 5 and 10 uA; R1, R2A and R2B with their taps; one segment and one twice as long
     - VEB1 and VEB8 against current and temperature; R(T) of each string fitted with tc1 and tc2; tap shares; body and heads of a segment
   * - sinks
     - okabias_sinks with IREF and ICAS fed at the model's current, outputs on the testbench loads
     - s(T) for each output, V(IREF) and V(ICAS), output noise with a quiet reference
   * - PMOS sources
     - every finger of MPA, MPB, MPR and MPC, VG set by a servo for MPA's current with its drain at VA, the other drains at VB, V(IREF) and V(ICAS)
     - c_B(T), c_R(T), VG(T), each source's drain noise
   * - amplifier
     - the amplifier's devices from the core, biased from VG, input at TAPB's voltage, a servo on TAPA that holds the output at VG
     - V_OS(T), input noise
   * - mismatch
     - 30 instances of each block above at the corner's temperature, with the kit's mismatch switched on in these decks alone
     - sigma of V_OS, delta VEB, R1, R2A, R2B, k_A, k_B, c_B, c_R and s
   * - macro
     - the whole macro on its testbench loads, swept from -40 to 105 C in 1 C steps, checked at the corner's temperature against a settled power-up transient
     - mean of the eight outputs

Every simulation of the testbench is a plain ngspice deck written into its
run folder, and an ngspice error, a servo that does not settle or a
sweep that disagrees with the transient stops it with a non-zero exit.

7.3 Agreement with the transistors
----------------------------------

The model testbench ran at each corner in the sign-off run of section 4. The
table below compares the model with the transistors: the gap in output
current over the sweep (the specification's model row, at most 0.5%), the
drift from the 27 C value, the one-sigma output spread from the block
benches' mismatch against the pooled spread of the eight outputs over the
30 samples of the dc testbench, and the noise at 10 kHz against the noise
testbench.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - largest gap, model against transistors, -40 to 105 C
     - 0.0038%
     - 0.0036%
     - 0.0061%
   * - drift, model (transistors)
     - 0.849% (0.854%)
     - 0.884% (0.887%)
     - 0.806% (0.811%)
   * - R2/R1; ratio of least drift; that least drift
     - 13.00; 13.08; 0.78%
     - 13.00; 13.12; 0.79%
     - 13.00; 13.04; 0.77%
   * - output at the corner's temperature, model
     - 9.88 uA
     - 8.70 uA
     - 11.39 uA
   * - one-sigma output spread, model (transistors, 30 samples)
     - 3.94%
     - 4.20% (3.24%)
     - 3.78% (3.03%)
   * - noise at 10 kHz, model (noise testbench)
     - 25.7 pA/rtHz (25.9)
     - 20.5 pA/rtHz (20.7)
     - 32.0 pA/rtHz (32.1)

The model follows the transistors to better than a hundredth of a percent,
because each block figure is taken at the core's own node voltages and at
the sweep's own temperatures. Its drift differs from the transistors' by
less than 0.01 points. The spread is 25 to 30% above the transistors'
pooled spread (the standard deviation over the mean of every output value
that the 30 dc samples print), more than the uncertainty of a sigma taken
from 30 samples (13%), and the noise is within 1%.

The block figures explain the design. The resistor body has tc1 = 507 ppm/K
and tc2 = 1.22 ppm/K^2 about 27 C, and the heads, with no coefficient, are
10% of a segment. The 1:8 pair gives 54.6 mV at 27 C, 1.6% above VT ln(8).
With R2/R1 = 13 the drift is within 0.07 points of the least that any ratio
gives (0.77 to 0.79%), which is the curvature of the kit's pnp and resistor,
so a lower drift needs a second-order correction rather than a trim of the
ratio. The amplifier's systematic offset is 23 to 33 uV at the taps.

The spread comes mostly from the amplifier. The table below gives each
term's share of the one-sigma output spread at tt, with the block's own
sigma over its 30 instances.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Term
     - Sigma of the block figure
     - Share of the output spread
   * - amplifier offset at the taps
     - 1.44 mV
     - 3.04%
   * - MPB over MPA
     - 1.18%
     - 1.81%
   * - MPR over MPA
     - 1.27%
     - 1.27%
   * - tap shares of R2B and R2A
     - 0.095% and 0.088%
     - 0.72% and 0.67%
   * - sink output over IREF
     - 0.64%
     - 0.64%
   * - R1, R2A, R2B and delta VEB
     - 0.30%, 0.08%, 0.08%, 69 uV
     - 0.16%, 0.02%, 0.07%, 0.07%

The amplifier's offset sigma is about twice the 0.7 mV that the plan
budgeted for its input pair alone, and the PMOS copies mismatch by 1.2 to
1.3% against a budget of 0.7%, because the sources run in weak inversion.
Together they set the spread at the extremes, which the 200-sample run of
section 8.2 puts at 7.68 to 12.75 uA.

The noise at 10 kHz at tt is 23.2 pA/rtHz from the amplifier, 6.9 from the
sinks, 5.1 from each R2, 3.6 from MPB, 2.3 from MPR, 1.3 from MPA and R1
each, and 0.9 from the pnps.

7.4 Long records
----------------

Two records run on the model outside CI. ``make model-crossings`` runs the
model testbench at tt and at the six crossings of section 8.3 and writes
the model at 1 C steps for each (build/model_crossings, with a summary in
crossings.md). ``make model-trim`` prints the output at 27 C and the drift
against an R1 trim code of 1% steps at tt, for a production trim that is
not built.

The table below gives the model crossings record (the commands of ``make
model-crossings`` with ``-j 2`` added, on 2026-12-26 at commit 45731fd,
extracted core). The model meets the
specification's model row at every crossing, and the drift stays within
0.81 to 0.89% at all seven.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Corner
     - Model against transistors
     - Drift, model (transistors)
     - Model at 27 C
   * - tt, res and cap typical
     - 0.004%
     - 0.849% (0.854%)
     - 9.89 uA
   * - ss, -40 C, 1.62 V, res and cap low
     - 0.009%
     - 0.816% (0.821%)
     - 11.66 uA
   * - ff, 105 C, 1.62 V, res and cap high
     - 0.006%
     - 0.889% (0.892%)
     - 8.63 uA
   * - sf, 27 C, 1.8 V, res and cap typical
     - 0.004%
     - 0.833% (0.838%)
     - 9.87 uA
   * - fs, 27 C, 1.8 V, res and cap typical
     - 0.004%
     - 0.857% (0.862%)
     - 9.89 uA
   * - ff, -40 C, 1.98 V, res and cap low
     - 0.006%
     - 0.806% (0.811%)
     - 11.49 uA
   * - ss, 105 C, 1.98 V, res and cap high
     - 0.005%
     - 0.865% (0.869%)
     - 8.76 uA

The trim record (``make model-trim`` on 2026-12-26 at commit 45731fd, model
at tt) shows that R1 alone is a poor trim: codes from -8 to +8 (R1 scaled
by 0.92 to 1.08) move the output only from 10.33 to 9.50 uA, because R1
sets the PTAT half alone, and each step away from code -1 costs about 0.11
points of drift (1.57% at code -8, 1.73% at code +8). A production trim
should scale R1 and R2 together, or the sinks' ratio, so that the balance
of the two terms is kept.

8. Verification
===============

8.1 Corners and mismatch
------------------------

Every row of section 4 is judged by ``signoff run`` at tt, ss_cold and
ff_hot, the rows over temperature and supply at -40, 27 and 105 C and at
1.62 and 1.98 V at each corner. The rows with mismatch use fixed seeds: 30
samples at tt for matching, 30 at ss_cold and ff_hot for the output current,
30 at ss_cold for the wake-up, and 30 at each of the three corners for the
count of DC solutions of the closed loop (equilibria testbench). The supply
and wake-up rows and the recovery from power-down pulses are judged again
at the ends of the supply and temperature ranges at every corner (section
8.4). The matching figures of section 4 changed at commit 53ffb58 although
the core and the sinks did not. The one-shot's devices come before theirs
in the netlist, which by inference gives each numbered mismatch sample other
values than at earlier commits.

8.2 Mismatch with 200 samples
-----------------------------

``make mismatch200`` runs the dc and equilibria testbenches with 200 samples
each at ss_cold and ff_hot. It is not part of CI. Its results are below
(``make mismatch200`` on 2026-12-26 at commit 45731fd, extracted core).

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
     - 7.68 to 9.79 uA in 199 runs; 1 run stopped (below)
     - 10.20 to 12.75 uA in all 200 runs
   * - dc: operating point against the settled transient
     - 199 within 0.5%; sample 87 off by 2.4% on IOUT2
     - all 200 within 0.5%

Newton's method failed in 13 of the runs at ss_cold, and ngspice's
transient fallback gave their operating points. Twelve of them agree with
their settled power-up transients within 0.5%. In sample 87 the fallback
left IOUT2 at 8.25 uA against 8.46 uA in the settled transient, so the dc
testbench stopped at its check, and that run stays listed (Okabias failures,
section 5.8). Every output at ff_hot stays under the 13 uA limit. With the
doubled output stage the model's offset sigma at the taps is about 1.4 mV,
against 2.0 mV before (section 7.3).

8.3 Crossings
-------------

``make crossings`` runs each block's shortest testbench once at the crossings
of the specification's ranges, with the rows that apply to it. It is not part
of CI. Its results are below (``make crossings`` on 2026-12-27 at commit
53ffb58, the circuit and layout of section 4).

The table below gives, for each crossing, the core's current into the
reference diode (core), the output current over the compliance range (dc),
the wake-up (wakeup), the amplifier's tail margin and offset slope (amp),
the start-up block's settling after release (startup_block, tset less the
10 us release time) and the sinks' supply sensitivity to 100 kHz
(sinks_block). Every figure comes from the extracted core with the start-up
block and the sinks from their schematics. Every row judged at these six
crossings (core_current, iout, wakeup, amp_tail and amp_offset_supply) is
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
     - 11.56 to 11.59
     - 3.49
     - 0.30, 0.022
     - 2.8
     - -48.1
   * - ff, 105 C, 1.62 V, res and cap high
     - 8.54
     - 8.53 to 8.56
     - 3.83
     - 0.82, 0.010
     - 4.5
     - -50.4
   * - sf, 27 C, 1.8 V, res and cap typical
     - 9.86
     - 9.85 to 9.88
     - 3.51
     - 0.60, 0.017
     - 3.0
     - -48.9
   * - fs, 27 C, 1.8 V, res and cap typical
     - 9.88
     - 9.87 to 9.90
     - 3.34
     - 0.85, 0.010
     - 2.4
     - -50.8
   * - ff, -40 C, 1.98 V, res and cap low
     - 11.38
     - 11.37 to 11.42
     - 3.34
     - 0.81, 0.021
     - 3.4
     - -45.3
   * - ss, 105 C, 1.98 V, res and cap high
     - 8.68
     - 8.67 to 8.69
     - 3.62
     - 1.02, 0.008
     - 7.5
     - -53.8

The start-up block's figures are printed, not judged, and its testbench
still integrates with the trapezoidal rule (Okabias failures, section 5.13).
At ss, 105 C and 1.98 V with high resistors and capacitors it prints 7.5 us
(3.3 us at commit 45731fd). A hand run of that deck with the reference
current saved shows it alternating by about 0.6% from one time step to the
next from 13 to 18 us after the start; the mean of each pair of steps is
within 1% of its final value 3.97 us after release. The wake-up of the
whole macro at that crossing is 3.62 us. At ff, -40 C and 1.98 V with low
resistors and capacitors the testbench printed 20.0 us at commit 45731fd
from the same ringing, and prints 3.4 us in this run.

8.4 Ends of the supply and temperature ranges
---------------------------------------------

The configuration signoff/okabias_ends.toml judges the supply sensitivity,
the wake-up and the recovery from power-down pulses of 5, 10, 15, 20 and
50 ns at -40 and 105 C and at 1.62 and 1.98 V, with the same limits and
testbenches as section 4, and with each output's load mirror on the macro's
own VDD. The supply rows run at tt, at ss and ff with the passives that
section 4 pairs with them, and with the passives crossed (ss with low, ff
with high resistors and capacitors). The wake-up and the pulses run at tt,
ss and ff with their own passives. CI runs this configuration with the
others. Its results are below (``signoff run signoff/okabias_ends.toml`` in
the CI run of a clean clone at commit 53ffb58, extracted core), and every
case is met.

The table below gives the supply sensitivity to 100 kHz and its peak to
100 MHz, in dB, each the worst of the eight outputs.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Process and passives
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 105 C, 1.62 V
     - 105 C, 1.98 V
   * - tt, res and cap typical
     - -34.4 / -14.0
     - -33.7 / -12.9
     - -35.8 / -15.9
     - -35.6 / -14.7
   * - ss, res and cap high
     - -34.0 / -12.8
     - -33.6 / -11.8
     - -33.6 / -14.7
     - -33.5 / -13.6
   * - ff, res and cap low
     - -34.6 / -15.6
     - -33.6 / -14.5
     - -37.5 / -17.4
     - -37.1 / -16.2
   * - ss, res and cap low
     - -35.9 / -14.3
     - -35.8 / -13.8
     - -40.2 / -16.7
     - -40.1 / -15.7
   * - ff, res and cap high
     - -33.0 / -13.1
     - -31.9 / -11.9
     - -32.3 / -15.2
     - -31.9 / -13.9

The table below gives the wake-up in us, the latest of the eight outputs.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Process and passives
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 105 C, 1.62 V
     - 105 C, 1.98 V
   * - tt, res and cap typical
     - 3.74
     - 3.98
     - 5.64
     - 2.99
   * - ss, res and cap high
     - 4.51
     - 4.65
     - 6.39
     - 3.62
   * - ff, res and cap low
     - 3.08
     - 3.34
     - 5.24
     - 2.46

The table below gives the recovery from power-down pulses in us, the least
and the latest of the eight outputs over the five pulse lengths.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Process and passives
     - -40 C, 1.62 V
     - -40 C, 1.98 V
     - 105 C, 1.62 V
     - 105 C, 1.98 V
   * - tt, res and cap typical
     - 2.91 to 3.04
     - 4.46 to 4.50
     - 3.30 to 3.33
     - 2.19 to 2.31
   * - ss, res and cap high
     - 3.30 to 3.44
     - 5.26 to 5.29
     - 3.89 to 3.93
     - 2.01 to 2.40
   * - ff, res and cap low
     - 2.59 to 2.69
     - 3.71 to 3.77
     - 2.76 to 2.79
     - 1.99 to 2.03

The largest sensitivity to 100 MHz lies at 100 MHz itself in 18 of the 20
cases, and near the loop's crossover (4.0 and 4.5 MHz) at ss with low
resistors and capacitors at -40 C. It is highest cold at 1.98 V. The figure
to 100 kHz is highest with high resistors and capacitors on fast devices,
and the wake-up is longest hot at 1.62 V, where BIASF still settles through
its filter after the bypass opens (section 3.4). The recovery from a pulse
hardly depends on the pulse's length, because the one-shot turns each of
them into a full power-down of 110 ns or more, and it is longest cold at
1.98 V.

8.5 Planted faults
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
   * - r2_miscounted_model
     - the same slip as r2_miscounted, judged by the model
     - model_drift
     - caught: model_drift fails at tt, 3.15% predicted with R2/R1 at 10.5 (the transistors give 3.16%)
   * - pnp_unstrapped
     - one of the eight QB units drawn without its emitter strap
     - LVS of okabias_core
     - caught: LVS of okabias_core fails

8.6 Design review
-----------------

The faults found by reviews and by the design's own runs, with their tests
and states, are listed in the Okabias design review. The failures met during
design, with their causes and fixes, are in Okabias failures.

9. Open items
=============

The items below are not met or not built yet. Each stands in the project's
pending list with its reason.

- Largest voltage across a gate oxide: 2.10 V at ff_hot against 1.98 V, on
  power-down entry, where edges couple tens of millivolts past the rails
  into devices that already hold VDD across their oxide. Three attempts are
  recorded; every node sits at a rail in power-down.
- Output noise at 10 kHz is 20.7 to 32.1 pA/rtHz against the stretch goal of
  5 pA/rtHz. The amplifier's current sources dominate, so its redesign comes
  after the specification is built.
- In the 200-sample run outside CI, one run at ss_cold (sample 87) stopped
  at the operating-point check after ngspice's transient fallback. Every
  other output lies within 7 to 13 uA (section 8.2).
- The core-current row of the drawn core stays open until the start-up block
  is drawn, because signoff judges it with the start-up's schematic. Its
  figures are inside the limits.
