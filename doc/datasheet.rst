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
pnp fed with about 1/30 of the branch current. The comparison has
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

Every figure below is from the schematic, in the sign-off run of
2026-12-25 (``signoff run signoff/okabias.toml``). Typical is tt, 1.8 V,
27 C; the corners are ss_cold (ss, 1.62 V, -40 C, high resistance and
capacitance) and ff_hot (ff, 1.98 V, 105 C, low resistance and capacitance).
No figure comes from an extracted layout or from the model, neither of which
is built yet.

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
     - 7.60 to 11.97 uA in 57 of 60 runs; 3 runs rest at 1.8 to 4.8 uA (open item)
     - 7 to 13 uA
   * - Temperature drift
     - largest departure from the 27 C value, -40 to 105 C
     - 0.86%
     - 
     - 2% (1% stretch)
   * - Matching
     - sigma of each output less the mean of eight, 30 samples
     - 0.29 to 0.48%
     - 
     - 1%
   * - Supply sensitivity, DC to 100 kHz
     - (dI/I)/(dV/V), each output
     - -40.4 dB
     - -40.9 to -38.6 dB
     - -30 dB
   * - Supply sensitivity, to 100 MHz
     - (dI/I)/(dV/V), each output
     - -14.2 dB
     - -14.2 to -12.7 dB
     - -10 dB
   * - Wake-up
     - PD released until each output stays within 1%
     - 2.73 us
     - 2.73 to 5.86 us; 3.46 to 3.69 us in 30 samples at ss_cold
     - 10 us
   * - Supply current
     - outputs' own current excluded
     - 55.7 uA
     - 
     - 80 uA
   * - Power-down current
     - from a transient
     - 0.08 nA
     - 0.07 to 0.37 nA (0.37 nA at ff_hot)
     - 0.5 uA
   * - Current after a slow supply ramp
     - each output
     - 9.88 uA
     - 8.69 to 11.39 uA
     - 7 to 13 uA
   * - Loop phase margin
     - double injection between VGA and VG
     - 63.7 degrees
     - 60.8 to 66.8 degrees, crossover 1.34 to 1.97 MHz
     - 45 degrees
   * - Output noise
     - at 10 kHz, from .noise
     - 25.9 pA/rtHz
     - 20.8 to 32.0 pA/rtHz
     - 5 pA/rtHz (stretch, unmet)
   * - Amplifier tail margin
     - VSD above VDSsat, ss_cold
     - 
     - 0.33 V
     - 0.1 V
   * - Amplifier offset against supply
     - input difference per volt of VDD, 1.62 to 1.98 V
     - 
     - 0.008 mV/V at ss_cold and ff_hot
     - 0.86 mV/V
   * - Output compliance
     - pin voltage set by the testbench load at 10 uA
     - 1.15 V
     - 0.79 V at ss_cold
     - 0.5 V

5. Curves
=========

The curves below come from the schematic at the typical corner (tt, 1.8 V,
27 C), from the run of ``make typical`` followed by ``make plots`` on
2026-12-25.

.. image:: plots/tempco.png
.. image:: plots/psrr.png
.. image:: plots/wakeup.png
.. image:: plots/loop.png

6. Open items
=============

The items below are not met or not built yet. Each stands in the project's
pending list with its reason.

- Output current with mismatch: in 3 of 60 runs at ss_cold and ff_hot the
  macro rests at 1.8 to 4.8 uA, where an input offset of the amplifier lets
  its output stage hold VG against the start-up's kick. Six fixes were tried
  and none was kept.
- Output noise at 10 kHz is 20.8 to 32.0 pA/rtHz against the stretch goal of
  5 pA/rtHz; the filter on the sink bias that it needs is not built.
- The Python model of errors and noise, its block benches and its agreement
  with the transistors are not built.
- The drawn core, its configuration with DRC, LVS and extraction, and the
  planted layout fault are not built, so no figure comes from a layout.
