.. ============================================================================
.. failures.rst   Design failures met, with cause and fix
.. ============================================================================

================
Okabias failures
================

Each entry is a failure met in simulation while the macro was designed, with
its cause and the change that fixed it. Figures are from the schematic.

1. Output load
==============

1.1 Load mirror held the pins under the compliance floor
--------------------------------------------------------

A diode-connected pfet_01v8 as the next stage's mirror put the pin at 0.37 to
0.48 V at ss, -40 C and 1.62 V for every size tried (W=100 L=1 gave the highest,
0.478 V), under the 0.5 V compliance floor. The long-channel threshold near
1.17 V there leaves too little of the supply. The load mirror is a
diode-connected pfet_01v8_lvt (W=10 L=1), which holds the pin at 0.79 V at
ss_cold, and every loaded testbench fails when a pin sits under 0.5 V.

2. Sink block
=============

2.1 Cascode bias used too much headroom
---------------------------------------

With the triode device under the VCAS diode at L=7, the mirror devices had
160 mV of VDS above saturation, which took compliance margin from the
cascode. L=5 left 60 mV at ff, -40 C, too close to the 50 mV aim. L=5.5 gives
74 mV at the worst corner and temperature.

2.2 Pin capacitance at the limit
--------------------------------

A W=1.5 L=0.5 output cascode gave 2.49 fF at the pin at ss_cold against the
2.5 fF that the 100 MHz supply sensitivity allows. A W=1.2 L=0.4 cascode of
the same aspect gives 2.24 to 2.36 fF. Its lower output resistance moved the
block's own low-frequency supply sensitivity from about -52 to -45 dB.

2.3 Slow settling from the block testbench's own bias
-----------------------------------------------------

A separate 2.5 uA diode for ICAS in the block testbench slewed its large gate
slowly and made the outputs settle in 0.85 us. Feeding ICAS from a
quarter-width copy on the same gate as IREF, as the core does, gives 0.62 to
0.69 us.

3. Start-up block
=================

3.1 Pull-up current flowed back through the comparator pair
-----------------------------------------------------------

With the default pull-up on the mirror output of the comparator, its current
ran backwards through the input pair into the diode side, and the node sat
at 0.7 V with no kick. The pull-up now acts on the kick node, and the
comparator output pulls that node down through its own NMOS.

3.2 Hysteresis device never released
------------------------------------

Hysteresis built as a W=0.42 L=20 pull-down sank about 1 uA, more than the
comparator tail, so the kick never released. A switched second copy of the
comparator mirror current replaces it.

3.3 Relaxation oscillation with a digital kick
----------------------------------------------

A strong kick that snapped on and off beat against the core with a period of
100 ns to 1 us, because the core fell back before its amplifier took over.
The kick is now an analog pull-down of limited strength whose gate follows
the comparator, with a slow release.

3.4 Replica and comparator currents over budget
-----------------------------------------------

The W=3 L=2 replica feed carried 1/13.7 of MPA's current and the W=1 L=2
comparator tail 1/23, because of the narrow-width effect, for 1.29 uA in all.
The replica feed is now W=3 L=3 and the tail W=2 L=6, for about 0.6 uA.

3.5 Wide replica feed coupled VG edges
--------------------------------------

A W=15 L=8 replica feed coupled VG's fall onto the replica emitter and took
it to -0.29 V, which released the kick early. The small feed is kept.

3.6 False release with a short comparator pair
----------------------------------------------

An L=1 lvt pair released with VA equal to the replica emitter voltage. L=4
removes the false trip.

3.7 Slow kick after release
---------------------------

The series pull-up charged the kick node in about 3 us at ss_cold. A 14 x 14
um MIM capacitor from PDL lifts the node at release; the series stack still
holds the kick at DC.

3.8 Operating point failed at ss_cold
-------------------------------------

An nfet_01v8 of W=0.42 L=20 as the kick release device stopped the
transient at t=0 with "timestep too small" at ss_cold. L=15 solves.
