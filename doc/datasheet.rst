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

Each output pin presents @PINC@ fF at 10 MHz (pin testbench, @PINWHERE@). This
is the device capacitance of the cascode's drain from the schematic sinks,
with no wire, because the sinks and the top-level routing are not drawn. The
drawn core does not touch the output pins. The supply sensitivity to 100 MHz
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

PD is buffered into PDH and PDL inside the start-up block. Entry is fast
(PDL falls in about 25 ns), and release is slow on purpose (PDL rises and
PDH falls in about 0.1 us), so that the clamps' channel charge flows back to
the rails while they still conduct. In power-down VG and every PMOS gate go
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
sets the wake-up: on release the clamps let go within about 0.1 us, and the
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

The table below gives the figures of the sign-off run of @RUNDATE@
(``signoff run signoff/okabias.toml``, in the CI run of a clean clone at
commit @COMMIT@). Every figure comes from transistor-level simulation with
the extracted core (okabias_core, capacitance only) and the start-up block,
the sinks and the PD driver from their schematics. Typical is tt, 1.8 V,
27 C; the corners are ss_cold (ss, 1.62 V, -40 C, high resistance and
capacitance) and ff_hot (ff, 1.98 V, 105 C, low resistance and capacitance).
Every simulation puts 1 TOhm from each node to ground for Newton's method,
which adds 2 pA a node. No figure comes from the model, which is not built.

@TABLE@

5. Curves
=========

The curves below come from the typical corner (tt, 1.8 V, 27 C) with the
extracted core, from the run of ``make typical`` followed by ``make plots``
on @PLOTDATE@.

.. image:: plots/tempco.png
.. image:: plots/psrr.png
.. image:: plots/wakeup.png
.. image:: plots/loop.png

6. Layout
=========

The core (okabias_core, with the amplifier drawn flat inside it) is drawn by
layout/okabias_core.tcl, which places the kit's generated devices and joins
them with straight metal runs (``make layout``). It occupies
@AREA@ um2. The matching structures are these:

- the nine pnp units as a 3 by 3 common centroid with QA in the middle, in a
  ring of 16 dummy units tied to VSS;
- R1, R2A and R2B segments in the common-centroid row given in the core's
  netlist, with dummies at both ends;
- MPA, MPB and MPR as one 12-finger device in the order A B R R B A;
- the amplifier's input pair in halves, in the order A B B A.

The drawn core has no DRC error in either rule deck (KLayout's and Magic's)
and matches its schematic in LVS (``signoff run signoff/okabias_core.toml``,
same run). Its bench core prints @CORECUR@ uA sourced from IREF into a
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
(@M200RUN@).

@M200TABLE@

7.3 Crossings
-------------

``make crossings`` runs each block's shortest testbench once at the crossings
of the specification's ranges, with the rows that apply to it. It is not part
of CI. Its results are below (@CROSSRUN@).

@CROSSTABLE@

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
     - @F1@
   * - miller_missing
     - the Miller capacitor left out of the amplifier, in the netlist and the drawn core
     - stability
     - @F2@
   * - start_no_default_kick
     - the weak pull-up that arms the kick without core current left out
     - startup
     - @F3@
   * - pnp_unstrapped
     - one of the eight QB units drawn without its emitter strap
     - LVS of okabias_core
     - @F4@

7.5 Design review
-----------------

The faults found by reviews and by the design's own runs, with their tests
and states, are listed in the Okabias design review. The failures met during
design, with their causes and fixes, are in Okabias failures.

8. Open items
=============

The items below are not met or not built yet. Each stands in the project's
pending list with its reason.

@OPEN@
