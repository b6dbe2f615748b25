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

PD is buffered into PDH and PDL inside the start-up block. In power-down VG
and every PMOS gate go to VDD, every NMOS gate goes to VSS, the outputs are
off, and no device path joins VDD to VSS. Outside power-down a weak pull-up,
which needs no core current, turns on a pull-down of VG. A comparator, biased
from the core, releases it once the unit pnp QA carries more than a replica
pnp fed with about 1/20 of the branch current. The comparison has
hysteresis and acts at DC, so the core cannot rest in its zero-current state.

3.3 Sinks
---------

IREF enters a diode-connected wide-swing cascode stack whose gate node is
VGN, and ICAS biases the cascode gate VCAS through a diode over a triode
device. Each output is a 60 um2 mirror device under a small cascode whose
single drain finger keeps the pin under 2.5 fF. VGN and VCAS are decoupled by
MIM capacitors to VSS, with no series resistor, for a corner near 0.8 MHz.

4. Electrical characteristics
=============================

CHARACTERISTICS

5. Curves
=========

The curves below come from the schematic at the typical corner (tt, 1.8 V,
27 C), from the run of ``make typical`` followed by ``make plots``.

.. image:: plots/tempco.png
.. image:: plots/psrr.png
.. image:: plots/wakeup.png
.. image:: plots/loop.png

6. Open items
=============

OPEN_ITEMS
