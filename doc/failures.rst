.. ============================================================================
.. failures.rst   Design failures met, with cause and fix
.. ============================================================================

================
Okabias failures
================

Each entry is a failure met in simulation while the macro was designed, with
its cause and the change that fixed it, or the fixes tried where none was
kept. Figures are from the schematic unless an entry names the extracted
core.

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

2.3 Supply sensitivity near the loop crossover
----------------------------------------------

With the sink bias filter corner at 2.5 to 3.5 MHz, the macro's supply
sensitivity peaked at -6.3 dB near 3 MHz at tt and -3.6 dB at ss_cold,
against -10 dB. Around the loop's crossover VG follows the supply least
well, and the filter passed that band to the outputs. Four 46 x 46 um MIM
capacitors on VGN and one 29 x 29 um on VCAS move both corners near 0.8 MHz,
and the worst figure becomes -12.8 dB at ss_cold.

2.4 Slow settling from the block testbench's own bias
-----------------------------------------------------

A separate 2.5 uA diode for ICAS in the block testbench slewed its large gate
slowly and made the outputs settle in 0.85 us. Feeding ICAS from a
quarter-width copy on the same gate as IREF, as the core does, gives 0.62 to
0.69 us.

3. Core and error amplifier
===========================

3.1 Operating point on the zero-current state
---------------------------------------------

Before the start-up block was joined, .op landed on the zero-current state at
tt and ff_hot because, with equal taps, the amplifier drove VG up. The output
stage was then sized to sink at equal inputs (XMP6 four times XMP4 against
six units in XMN7), so below pnp conduction the amplifier helps the start-up.

3.2 Output-stage load biased from VG
------------------------------------

Phase margin was -52 and then 14 degrees. The NMOS load of the output stage
took its bias from a copy of VG, which acts as a negative conductance of
about 0.8 gm of XMP6 at the output. Holding its gate at a fixed voltage gave
102 degrees, which confirmed the cause. The bias copies now see VG through a
low-pass filter referred to VDD, and the Miller capacitor has a series
resistor.

3.3 Bias filter referred to VSS
-------------------------------

The first filter sat on VBN with its capacitor to VSS, and its pass devices,
gated by PDL, coupled the supply into it. Low-frequency supply sensitivity
was -31 dB. The filter moved to the BIAS side, with its capacitance to VDD.

3.4 Long narrow nfet returned NaN
---------------------------------

An nfet_01v8 of W=0.42 L=20 returned NaN in the ss model and the operating
point failed. Three L=8 devices in series replace it.

3.5 Mirror ratios off by 10%
----------------------------

Unequal finger widths inside the amplifier's mirrors gave 7.96 uA in the
folding sinks against 7.1 uA planned. Every mirror now has equal fingers.

3.6 Bias filter left the amplifier unbiased after release
---------------------------------------------------------

The filter's NMOS pass devices stop conducting within a threshold of VDD, so
BIASF stayed near VDD for about 5 us after power-down was released. The tail
and output-stage load were off while the kick pulled VG down, and the outputs
overshot to 28 uA, collapsed to 0.2 uA and were kicked again (16.5 us to
settle at tt). A node ZN, pulled up weakly and pulled down once VBN is
biased, now ties BIASF to VG and boosts VBN until the amplifier has its
bias. PMOS pass devices were tried first and still took about 3 us, because
of body effect.

3.7 Output stage held VG against the kick
-----------------------------------------

After the start-up case with VG held at 5 uA, the amplifier lost its bias
with its first-stage output stored low, and XMP6 held VG near 1.5 V against
the kick for hundreds of microseconds. A W=120 L=1 PMOS on VG in series with
XMP6 limits the output stage to about four times the core current, and ZN
joins the first-stage output to VG while the amplifier has no bias.

3.8 Amplifier offset holds the core in a low-current state
----------------------------------------------------------

In the 30-sample dc run at ss_cold, sample 8 comes to rest at 4.8 uA at its
operating point against 8.3 uA after the power-up transient. The pnps carry
about a nanoampere there, the taps differ by 0.4 mV, and the amplifier's
input offset has the other sign, so its first-stage output sits at the
bottom and XMP6 sources 7.7 uA into VG while the kick sinks 4.4 uA. The
comparator is right and the kick is on, but the kick is weaker than the
output stage, whose limit XMPL grows with the core current. The state is a
true DC solution and is stable; the power-up transient of the same sample
does not reach it. The same runs put the compliance sweep's copy of the
macro at 4.1 uA in ss_cold sample 12 and at 1.8 uA in ff_hot sample 18.
In sample 18 the kick is on too, the amplifier is short of bias (ZN high),
and its output stage sources into VG; sample 12 was not examined. At tt,
2 of 30 samples of the same testbench stopped in the compliance sweep with
no solution (section 5.5). These fixes were tried on sample 8 and on the
runs around it, and none was kept:

- A PMOS switch in series with XMP6, opened by the start-up's KICK, at W=4
  L=0.5: it limited the output stage to about 40 uA, under what XMN7 sinks
  when VG is low, and the operating point found a new state near 110 uA.
- An NMOS from the mirror gate MG to VSS, driven by KICK, which turns XMP6
  fully off while the kick acts: sample 8 settled, but the start lost the
  amplifier's damping and beat between 8 and 100 uA at ss, -40 C and
  1.98 V, ended near 76 uA at ff, -40 C and 1.98 V, and the wake-up took
  7.9 us at ss_cold.
- A KICK switch in series with a copy of the XMNB current, drawing about
  1 uA from MG as an input shift of several millivolts: at low bias the
  copy was too weak, and at 0 C and 80 C (tt) the temperature sweep came to
  rest at 1.7 uA with the kick on, while ZN joined the first-stage output to
  VG.
- XMPL split into one core current always on and three more behind a KICK
  switch: sample 8 settled, but the temperature sweep at tt alternated
  between neighbouring solutions and read 2.7 to 3.7% of drift, and the
  operating point at ff, -40 C and 1.98 V read 11.8 against 11.4 uA from
  the transient.
- XMPL reduced to two core currents with the kick at W=0.42 L=4: the balance
  moved only to 4.4 uA; with the kick at L=2, or XMPL at 1.5 core currents,
  sample 8 settled but the temperature sweep and the operating point at
  ff, -40 C and 1.98 V failed as above.
- A second kick device that sinks about six core currents while kicking:
  the dc runs at ss and ff, -40 C and 1.98 V found states near 200 uA.

Sample 8 was then examined again. The pnps' collector current is under a
nanoampere there, so both branches are plain R2, and the taps differ by the
PMOS copies' mismatch, which in weak inversion is about 1.9% of the current
per sigma (4.6% in sample 8). That puts TAPB about 5% of the tap voltage
above TAPA, and the amplifier rightly drives VG up. A kick on VG that fights
the amplifier will always meet an output stage that can source more.

The fix acts through the amplifier. While KICK is high, XMNJ passes the
current of XMPJ, one eighth of MPA's, into TAPA, so TAPA sits above TAPB by a
fixed share of the branch current, several times the copies' mismatch, and
the amplifier lowers VG with its own gain and damping. The shift fades as
the comparator releases KICK, by which time the pnps' own tap difference is
12 to 15 mV. With KICK low, XMNJ leaks under a picoampere into TAPA. The
closed loop now has one DC solution in every one of 90 samples of the
equilibria testbench in the sign-off run (30 each at tt, ss_cold and ff_hot)
and in all 400 of the 200-sample run at ss_cold and ff_hot, and the dc
testbench finds no low state in its 60 mismatch runs.

3.9 Nodes off the rails in power-down
-------------------------------------

At ff_hot, entry into power-down kicked VBK to 2.39 V and SP6 to 2.43 V,
because BIASF's step reached them through XMBK and XMPL while every other
device on them was off. VE floated near 0.2 V, BF1 fell to -0.53 V with
XMF1 on, and KICK and ZN dipped near -0.4 V. The pd testbench then showed
the same kind of node in the sinks: NREF, NBIAS and every NOUTk were pulled
to -0.13 V (tt) and -0.24 V (ss_cold) by the gates' fall and had no path
back, and the comparator's TAIL rested at 0.1 V. Each such node now has a
clamp to its rail (XSP4 to XSP7 in the amplifier, XMNC4 and XMNC5 in the
start-up, XMPDR, XMPDB and XMPDO0 to XMPDO7 in the sinks, XMCJ on JN), and
the pd testbench fails on any node of the macro further than 50 mV from a
rail at the end of its dwell.

3.10 Release left charge above VDD and below VSS
------------------------------------------------

With clamps on every floating node, release from power-down left their
channel charge on nodes that nothing else held. BF1 and BF2 rose to 2.49 V
at ff_hot and JN to 2.33 V, and the long pull-ups that turned on by their
gates (XMZU with L=20, XMPW1 and XMPW2) pulled ZN and KICK to -0.49 V and
-0.39 V. The node between XMPW1 and XMPW2 also floated at 0.8 V in
power-down, and one run read -69 V there at release. These were changed:

- The long pull-ups keep their gates on VSS, and a short switch at the
  output (XMZS, XMPWS) turns them on, so the nodes between them rest at VDD
  and lift ZN and KICK at release.
- The filter devices XMF1 to XMF3 have their gates on VDD instead of PDL.
  They are off in power-down either way, because both of their ends go to
  VDD, and a PDL edge no longer moves their channel charge.
- The power-down buffer releases slowly (XMPB1 and XMNB2 at W=0.42 L=2,
  PDL rising in 36 to 61 ns), so most of a clamp's charge flows out through
  it while it still conducts. XMNB1 is W=0.42 L=0.5, and PDL falls in about
  3 ns on entry.
- XSP1, XSP4 and XMCJ are W=0.42 L=0.5.

The largest voltage across a gate oxide fell from 2.63 V to 2.05 V at
ff_hot on the schematic. With the first drawn core it was 2.16 V, at XMNJ
on entry, where the route of KICK beside PDL pulled KICK to about -0.2 V
while JN sat at VDD. With the shielded routing of section 6.2 it is 2.09 V,
at XMZS on entry (PDH against ZN). Every node is now within 50 mV of a rail
in power-down, but the row pd_oxide (at most 1.98 V) stays unmet and listed.

3.11 Output above 13 uA in 1 of 200 samples at ff_hot
------------------------------------------------------

The 200-sample run of the dc testbench (make mismatch200) puts ff_hot
sample 48 at 13.44 uA, against 9.93 to 12.41 uA in the other 199 and in the
30-sample row. The nominal ff_hot current is 11.4 uA, so 13 uA is about three
sigma of the amplifier's offset and the PMOS copies' mismatch above it
(finding 9 of the design review). No fix is tried yet: a larger input pair
or larger PMOS copies would narrow the spread, at the cost of area and of the
loop's crossover.

With the output stage doubled for the supply rows (section 3.12), the
model's mismatch benches give an offset sigma at the taps of about 1.4 mV
against 2.0 mV before, which points at XMP6 and XMN7 as a large part of the
offset. The 200-sample run at commit 45731fd puts every ff_hot output within
10.20 to 12.75 uA.

3.12 Supply peak near the crossover at the cold ends (extracted core)
---------------------------------------------------------------------

With the extracted core, the supply sensitivity peaked at -7.47 dB near
2.8 MHz at ss with low resistors and capacitors, -40 C and 1.98 V, and
missed -10 dB in five of twenty cases at the ends of the supply and
temperature ranges, all at -40 C. The phase margin there was 39 deg. The
locked corners had not run fast or typical devices cold at 1.98 V, nor the
passives crossed. Deleting groups of capacitors from the extracted netlist
found the cause. The 50 fF from VG, VGA and CZ to VSS alone moved the peak
to -13.6 dB, while deleting the 490 fF from VG and VGA to VDD changed it by
under 0.1 dB. Near the crossover the output stage's conductance sets VG's
impedance, so current through capacitance to VSS pulls VG off VDD. Tried
first:

- VGA drawn without its VDD underlay, so its wiring looked at the
  substrate: -6.8 dB. VG and VGA both without it: -6.2 dB.
- The bias filter's resistance divided by three: -7.3 dB, and -27.3 dB to
  100 kHz.

XMP6 and XMN7 now run at 13 uA, twice the first current, with XMPL
unchanged. The peak at the same case is -13.8 dB.

The figure to 100 kHz, -29.4 dB at ff with high resistors and capacitors,
105 C and 1.98 V, came mostly through BIASF's 17 fF of wiring to VSS:
deleting that capacitor alone gave -32.1 dB. Doubling the filter's
resistance gave -29.0 dB. XCF is now doubled to 3.4 pF, which gives -31.9 dB
at the worst case.

The attempts other than the underlay were simulated on the extracted netlist
with the devices resized in place. The final figures come from the redrawn
core (``signoff sim signoff/okabias_ends.toml psrr wakeup``).

3.13 Wake-up late at ss, 105 C and 1.98 V with high passives
------------------------------------------------------------

The wake-up took 10.31 us at ss with high resistors and capacitors, 105 C
and 1.98 V. The crossings had run that case with typical passives (9.58
us). The bypass XMFD, at W=0.42 L=1, sat about 1 V above VSS with its gate
at ZN, so body effect left it near threshold. BIASF lagged VG by 70 to 100
mV while the bypass was on and was left 56 mV above VG when ZN fell, and it
then settled through the filter with a time constant of about 3.5 us. With
XCF doubled for the supply row of section 3.12 the time constant doubled and
the wake-up grew to 13.0 us. A weaker XMZD, which lets ZN fall later, gave
12.4 us. Both figures come from the extracted netlist with the devices
resized in place. XMFD is now W=4.2, and the same case wakes in 3.46 us on
the redrawn core. The
slowest end is now ss, 105 C, 1.62 V at 6.15 us, where BIASF is left about
25 mV above VG.

4. Start-up block
=================

4.1 Pull-up current flowed back through the comparator pair
-----------------------------------------------------------

With the default pull-up on the mirror output of the comparator, its current
ran backwards through the input pair into the diode side, and the node sat
at 0.7 V with no kick. The pull-up now acts on the kick node, and the
comparator output pulls that node down through its own NMOS.

4.2 Hysteresis device never released
------------------------------------

Hysteresis built as a W=0.42 L=20 pull-down sank about 1 uA, more than the
comparator tail, so the kick never released. A switched second copy of the
comparator mirror current replaces it.

4.3 Relaxation oscillation with a digital kick
----------------------------------------------

A strong kick that snapped on and off beat against the core with a period of
100 ns to 1 us, because the core fell back before its amplifier took over.
The kick is now an analog pull-down of limited strength whose gate follows
the comparator, with a slow release.

4.4 Replica and comparator currents over budget
-----------------------------------------------

The W=3 L=2 replica feed carried 1/13.7 of MPA's current and the W=1 L=2
comparator tail 1/23, because of the narrow-width effect, for 1.29 uA in all.
After the kick node was lightened (4.7) the block drew 1.08 uA at ff_hot. The
replica feed is now W=3 L=4 (about 1/30 of MPA) and the tail W=1 L=6 (about
1/75), for 0.57 to 0.92 uA.

4.5 Wide replica feed coupled VG edges
--------------------------------------

A W=15 L=8 replica feed coupled VG's fall onto the replica emitter and took
it to -0.29 V, which released the kick early. The small feed is kept.

4.6 False release with a short comparator pair
----------------------------------------------

An L=1 lvt pair released with VA equal to the replica emitter voltage. L=4
removes the false trip.

4.7 Slow kick after release
---------------------------

The series pull-up of eight W=0.42 L=20 devices charged the kick node in
about 3 us at ss_cold, and a 14 x 14 um MIM capacitor from PDL was added to
lift it at release. With the capacitor the node took nanoamperes into
400 fF, so after a collapse outside a release the kick re-armed only after
hundreds of microseconds, and the held start-up case stayed at zero. The
capacitor is gone and the stack is two devices, so the kick node rises within
about 0.5 us of release and re-arms as quickly after a collapse.

4.8 Operating point failed at ss_cold
-------------------------------------

An nfet_01v8 of W=0.42 L=20 as the kick release device stopped the
transient at t=0 with "timestep too small" at ss_cold. L=15 solves.

4.9 Comparator released late
----------------------------

A W=4 lvt pair put about 0.27 pF on the comparator tail, so the kick
released only after VG had passed the operating point, with a 130 uA
overshoot. A W=1 pair wakes in time.

4.10 Operating point lost with the shift and the hysteresis
-----------------------------------------------------------

With the start-up shift added and the comparator's hysteresis kept, Newton's
method failed on 3 of 39 operating points at the corner points of the dc
testbench, and ngspice fell back to its transient operating point. Without
the hysteresis none of 96 failed, and the closed loop kept one DC solution
in every sample. The threshold at QA equal to the replica current tolerates
PMOS copy mismatch up to about 9%, against 5.7% at three sigma, so the
hysteresis is removed.

4.11 Short power-down pulses powered the macro down in part
-----------------------------------------------------------

The pulse testbench applied only 20 and 50 ns pulses, at tt, ss_cold and
ff_hot. With pulses of 5, 10, 15, 20 and 50 ns at the ends of the supply
and temperature ranges (signoff/okabias_ends.toml, extracted core), the
outputs took 9.78, 13.42, 9.32, 9.22 and 2.82 us to return within 1% at ss
with high resistors and capacitors, 105 C and 1.98 V. PDL fell in about 3 ns
but PDH rose in 20 to 45 ns, so a pulse of 5 to 20 ns turned the PMOS clamps
fully on and the NMOS clamps only part way. XSP3 lifted BIASF and XSP2
lifted O1, while VBN and ZN were left mid-way, so ZN reached only about
1.24 V and the bypass XMFD could not tie BIASF to VG. BIASF then settled
through the bias filter over several microseconds.

The fix stretches every pulse into a full power-down. Five tries, each run
by hand with the pulse deck and the extracted core:

- PD emptied a node PX that refilled slowly through about 100 fF of NMOS
  gate, and a Schmitt trigger passed PX on. That gate is in depletion while
  PX is low, so the stretch was only about 30 ns, and a 5 ns pulse still
  took 7.6 us.
- With a PMOS gate to VDD, in inversion while PX is low, 5 to 50 ns took at
  most 3.95 us at six ends of the ranges. But the pd testbench failed: the
  Schmitt trigger's inner node sat a threshold below VDD in power-down, and
  the refill device drew current while PD was high. Gating that long device
  with PD coupled PD's edge onto PX, 0.3 V past VDD.
- An inverter with a feedback pull-up on PX kept every node at a rail, but
  a 0.3 ns pulse at ss, 105 C, 1.98 V left PDL at 0.32 V and PDH at 0.57 V,
  because nothing held PX down once the pulse had ended.
- A latch of PY and PDL, held until a separate timer had run, gave one
  clean threshold, but with PD low it still had more than one DC state. The
  equilibria testbench then found up to 9 zeros of the loop current in
  tt sample 7, and the dc testbench's operating point missed the settled
  transient by 0.6% in ss_cold sample 8.
- Now PD sets PY and empties PX, and PY holds itself through PDL only while
  PX is low, so with PD low PX opens the hold path and the DC state is
  unique. A clamp on PYN keeps it at VSS in power-down; at first it fought
  the set at ss_cold, and with a long channel its charge and PD's edge
  pushed PYN and PDB 0.2 to 0.3 V past the rails, so it is now short and
  PDB carries about 16 fF of PMOS gate. PDL stays low for 117 to 321 ns,
  and 5 to 50 ns pulses take 2.01 to 4.91 us at ss, 105 C, 1.98 V; ss,
  -40 C, 1.62 V; ff, -40 C, 1.98 V and tt, 27 C. Sweeps of the width show
  one threshold, between 1.8 and 2.0 ns at ss, 105 C, 1.98 V and between
  0.7 and 0.9 ns at ff, -40 C, 1.98 V: below it PDH stays under 0.03 V and
  the outputs leave 1% for at most 0.92 us, above it the macro powers down
  in full. A long power-down now ends only once PX has refilled,
  128 to 281 ns after PD falls (pd testbench, CI run at commit 53ffb58).

5. Testbenches
==============

5.1 Compliance sweep after a transient landed on a false point
--------------------------------------------------------------

A .dc sweep run after the power-up transient in the same deck returned
13 to 17 uA, while the same sweep run on its own, and .op with node sets
taken from that point, both gave 9.85 uA. The sweep now runs before the
transient.

5.2 Trapezoidal ringing read as an unsettled output
---------------------------------------------------

After a start near the end of the 1.62 V supply ramp, the trapezoidal rule
left a sample-to-sample ringing of about 0.1% on the outputs, while their
mean was flat, and the dc testbench's settling check failed. The power-up
transient of that testbench now uses Gear integration.

5.3 Phase margin read from a lead at the crossover
--------------------------------------------------

With the Miller capacitor removed (the planted fault miller_missing), the
loop gain fell through one near 6.6 MHz at tt with its phase at +91 degrees,
after a climb from 0 degrees that a right-half-plane pole gives. The margin
was taken as 180 degrees plus that phase, 271 degrees, so the stability row
passed on a loop that is not stable. A phase lead at a falling crossover is
now read as a lag of 360 degrees less the lead, which gives -89 degrees
there, and a known-answer test with a right-half-plane pole holds it.

5.4 Main job ran the mismatch samples
-------------------------------------

``signoff sim`` at tt also ran the 30-sample rows on the same benches, and
``make typical`` stopped with an error on two compliance sweeps that found
no solution, so it printed no table. The main job now runs nominal devices
only (``--samples 0``); the samples stay in the sign-off run.

5.5 Fallback operating point saw a supply of 0 V
------------------------------------------------

The dc testbench's supply was written as dc {vdd} with a pwl ramp from 0 V.
When Newton's method failed, ngspice's transient operating point took the
pwl's value at t = 0, so the operating point and the compliance sweep after
it were solved with no supply. That is why 2 of 30 mismatch samples at tt
stopped with no solution. The supply is now a flat pwl for the operating
point, and alter sets the ramp before the power-up transient.

5.6 Compliance sweep re-solved into a false point
-------------------------------------------------

With the supply fixed, the compliance sweep at ss, -40 C and 1.62 V read
32.3 uA on every output, while the operating point in the same deck read
8.70 uA and the same sweep run on its own read 8.62 uA. A dc sweep solves its
first point afresh, and after the transient operating point ngspice's gmin
stepping converged on a false state (VG at 0.32 V, VA at 0.42 V). The
compliance range is now a slow ramp of the forcing source from 0.5 V to the
supply within the settled power-up transient, at 37 V/ms, where the lines
pass under 4 nA.

5.7 Trapezoidal overshoot at the PD pin
---------------------------------------

The pd testbench read 2.16 V at the PD pin on the driver's rising edge at
ff_hot, 0.18 V above the supply. With Gear integration the overshoot is
gone, so it was the trapezoidal rule's and not the circuit's. The pd
testbench uses Gear integration.

5.8 Fallback operating point off by up to 2%
--------------------------------------------

In the sign-off run with the extracted core, sample 12 at ss_cold failed the
dc testbench's check: its operating point read 8.879 uA on IOUT1 against
8.682 uA from the settled transient. Newton's method had failed there, and
ngspice's transient fallback leaves branch currents 0.3 to 2% off, depending
on how long it runs. With 1 TOhm from every node to ground (rshunt), gmin
stepping converges and the operating point equals the settled transient to
the last digit. Every simulation now sets rshunt=1e12, which adds 2 pA a
node. It does not cure every case: in the 200-sample run at ss_cold, 11 runs
still fell back, and 3 of them (samples 25, 74 and 150) disagreed with their
settled transients by 2.5%, 41% and 0.6%, while the settled transients and
the compliance ramps of the same runs lie from 8.1 to 9.2 uA. In the
200-sample run at commit 45731fd, 13 runs at ss_cold fell back and one of
them (sample 87) disagreed by 2.4% (open).

5.9 Start-up testbench took 18 minutes a corner
-----------------------------------------------

With six extracted cores in one deck, 20 ns steps over 450 us made the
startup testbench take about 18 minutes a corner, and the planted fault
start_no_default_kick runs it again at every corner. With steps of at most
100 ns the run takes about 4.5 minutes at ss_cold and prints the same
figures to five digits.

5.10 Amp testbench could not read the drawn core
------------------------------------------------

With the extracted core in the macro testbenches, the amp testbench stopped
with "no such device" because it read the tail device's saturation voltage
as @m.xb.xp.xdut.xcore.xamp.xmt..., and extraction renumbers devices. The
amplifier's inner nets also take the extracted core's flattened names
(xamp_cs, xamp_biasf). The testbench now sets a replica of XMT to the tail's
gate and drain voltages and reads the replica's saturation voltage, and it
names the flattened nets, so it runs on the drawn core only.

5.11 Planted Miller fault left a floating net
---------------------------------------------

The first layout hunk of the planted fault miller_missing removed only the
strap from the capacitor's top plates to CZ. The floating top plates made
the operating point singular, the loop testbench's post stopped on a loop
phase of 180 degrees at 1 Hz, and the stability row read "not measured"
rather than failing. The hunk now deletes the capacitor array with its
straps, and the row fails at every corner with margins of -88 to -102
degrees.

5.12 Noise spectrum held one point
----------------------------------

The noise testbench ran .noise at 10 kHz alone, so the datasheet had no
spectrum to draw. A second, wide .noise run added after the first wrote
its table with ``setplot noise1``, which is the first run's spectrum, and
the file again held the 10 kHz point only (``signoff sim
signoff/okabias.toml noise --corner tt``). After an analysis ngspice leaves
the integrated-noise plot current, so the testbench now selects the plot
before it (``setplot previous``), and doc/plots.py stops if the spectrum
has fewer than two frequencies or misses 10 kHz.

5.13 Trapezoidal ringing in the start-up block testbench (open)
---------------------------------------------------------------

At ff, -40 C and 1.98 V with low resistors and capacitors, the start-up
block's testbench reads its settling as 20.0 us after release, because its
reference current alternates by 2% from one 20 ns step to the next through
the whole run. The same deck with gear integration settles 3.1 us after
release, so the ringing is numerical. The testbench's figures are printed
by ``make crossings`` and judged by no row, and it still integrates with the
trapezoidal rule. With the power-down one-shot (section 4.11) the same case
prints 3.4 us (``make crossings`` at commit 53ffb58), which does not show
that the ringing is gone: in that run the case at ss, 105 C, 1.98 V with
high passives prints 7.5 us, and a hand run of its deck shows the reference
current alternating by about 0.6% from step to step.

5.14 Model record killed for memory
-----------------------------------

``make model-crossings`` gives signoff every core, so it runs up to seven
model testbenches at once. Run beside a 200-sample run and a CI run, two of
them stopped when the kernel killed their mismatch decks of the amplifier,
which take about 2.9 GB each. With ``-j 2`` the record completed.

6. Layout
=========

6.1 Minimum-length clamps broke the wiring
------------------------------------------

Drawn at W=0.42 L=0.15, XSP1, XSP4 and XMCJ left metal2 spacing and metal1
area errors where the script's straps meet their contacts. They are drawn
at W=0.42 L=0.5, which the script wires cleanly.

6.2 Routing couplings spoiled supply rejection
----------------------------------------------

With the first drawn core every macro testbench met its row except supply
rejection, which read -24.1 dB to 100 kHz and -2.0 dB to 100 MHz at ff_hot
against -30 and -10 dB (the schematic gives -40.6 and -14.2 dB at tt). The
amplifier's input difference per volt of supply ripple was five times the
schematic's from 30 kHz to 2 MHz. Removing groups of extracted capacitors
showed that the couplings between nets, not the capacitance to the rails,
did most of it, and no single net was to blame: TAPA coupled to VG and KICK
while TAPB did not, TAPB coupled to both drains of the input pair, VB saw
three times VA's capacitance to VDD, and the amplifier's bias nets (BIASF,
VBN, VBC, VBK, MG) each picked up 17 to 29 fF from a moving net. The routing
now gives every channel an explicit track order: the taps, the core nodes,
the pair's drains, IREF, ICAS and the NMOS bias nets run between VSS shield
tracks, the VDD-referred nets (BIASF, MG, BF1, BF2, VG, VGA) between VDD
shields with VDD metal under them, and matched pairs get equal lengths and
the same neighbours. Supply rejection is now met with little margin; about
60 fF from VG, VGA and BIASF to VSS remains inside the device cells and the
Miller capacitor's edges.

7. Model
========

Each entry names the model bench's run at tt (``signoff sim
signoff/okabias.toml model --corner tt``) with the extracted core.

7.1 Extrapolated VEB gave no operating point
--------------------------------------------

The first solve of the core stopped at -40 C with "node A has no balance".
VEB was quadratic in ln(I) through the three benched currents (2.5, 5 and
10 uA), and the solver's lower bracket of 1 pA sat far outside them, where
the quadratic turned back. VEB is now quadratic between the benched
currents and straight beyond them, with the slope at the nearer end.

7.2 Polynomials in temperature off by a tenth of a percent
----------------------------------------------------------

The sink, source and amplifier benches first took the core's current and
node voltages as fifth-order polynomials in temperature. The polynomial of
V(ICAS) missed its points by 0.43 mV under the planted fault
r2_miscounted, which stopped the bench, and the polynomials' ripple left
the model 0.15% off the transistors at every corner. The benches now take
each quantity as a piecewise-linear table in temperature on the sweep's own
1 C grid, exact at every point, and the gap fell to 0.015% at tt and
ss_cold.

7.3 Source bench's gate servo too weak at ss_cold
-------------------------------------------------

At ss_cold the servo that sets VG for MPA's current left MPA's drain 12.3 mV
off VA, because its gain was 40 V/V about a midpoint of VDD/2 while VG sits
near VDD - 0.8 V. The servo now spans 1.4 V below VDD with about 350 V/V,
and the bench stops if the drain is more than 3 mV off.

7.4 Half of each PMOS source in the model's benches
---------------------------------------------------

Extraction writes some fingers of MPA, MPB and MPR with drain and source
swapped. The first search for the sources kept only fingers with the drain
written first, so the source bench drove two of the four fingers of each:
the copy ratios came out close, but the noise and the mismatch sigma were
those of half a device. Fingers are now taken in either order, with a test
on a swapped device. The copy sigma of MPR against MPA fell from 1.59 to
1.27% at tt, and the gap to the transistors from 0.015 to 0.004%.
