===================
NATIF design notes
===================

Each note records a failure met while designing, with its cause and the fix.
Figures name the run that produced them.

1. Capacitor arrays and switches
================================

1.1 Source-plate switches too slow at high signal
-------------------------------------------------

The first transmission gate for CB (nfet_01v8_lvt 16 um, pfet_01v8 32 um)
gave a time constant of 2.6 ns with the 1 pF branch at 0.85 V, ss, 1.62 V,
-40 C (``make switch-sweep``, schematic). Near mid-rail at low supply and
cold both halves of the gate are close to threshold, the nfet from body
effect and the pfet from its high threshold at ss. The gates were widened
to 24/48 um for CB, 12/24 um for CA and 8/16 um for CIN and CD, which gives
1.7, 1.4 and 1.1 ns.

1.2 Source-plate gates near 0.9 V at ss_cold
--------------------------------------------

The switch sweep was extended from 0.3 to 1.3 V down to 0.2 V and read at
0.22, 0.6, 0.85 and 0.92 V, the real output range once vocm spreads from
0.51 to 0.66 V (note 2.7). At ss_cold the CB gate's time constant is
1.73 ns at 0.85 V and 9.6 ns at 0.92 V (``make switch-sweep``, schematic),
because both halves of the transmission gate are near threshold there. At
ss_cold vocm is 0.61 V, so the outputs reach 0.86 V and stay on the fast
side of that knee. At ss_hot, where vocm is highest, the gate is 0.52 ns at
0.92 V. No gate was changed.

2. Leaf cells
=============

2.1 OTA gain short at the first bias densities
----------------------------------------------

With the folding sinks at 5 uA/um and the PMOS sources at 2.5 uA/um (L = 1),
a device held 0.3 V from its rail was barely saturated and the OTA gain was
51 to 56 dB (``benches/blocks/ota_loop.sp``, schematic). The sinks now run
at 1.25 uA/um and the sources, cascodes and tail at 0.83 uA/um, and
natif_bias was resized to the same densities and finger widths. The NMOS
cascode also moved from L = 0.5 to L = 1, because with only vocm - 0.3 V
across it the gain stopped at 64.5 dB at ss_hot. The gain is now 66.6 dB or
more in every network at every corner (loop bench).

2.2 Slew rate just short of its budget
--------------------------------------

With the PMOS sources at half the tail current and a 500 uA supply budget,
the OTA slews at 38.6 to 39.5 V/us per side at the ss corners into about
3 pF, against the plan's 40 V/us (``benches/blocks/ota_settle.sp``). A
245 uA tail reached 40.3 V/us but drew 503.6 uA, so the tail stays at
240 uA. The settle bench, which includes the slewing, leaves at least
18.5 ns of margin in the integrating window at every corner.

2.3 Finger width moves the gain
-------------------------------

With the L = 1 cascodes, 4 um fingers lost 1 to 2.5 dB of gain against
8 to 16 um fingers, because the kit's model bins change at 5, 7 and 100 um.
Every replica in natif_bias uses the finger width of the device it biases.

2.4 Clock generator timing
--------------------------

The first cut had 0.65 ns of non-overlap with two delay stages, a p1/p1b
skew of 206 ps from a weak stage feeding the complement driver, a 1.7 ns
early-phase lead at ss from an L = 1 pull-up in the lead stage, and a
0.396 ns edge at ss_cold once the 20 fF wire loads were added. Four delay
stages of L = 0.75, a strong last lead stage, an L = 0.4 pull-up and wider
output pull-ups brought every budget in (``benches/blocks/clkgen_timing.sp``
at the four corners).

2.5 vicm tail headroom
----------------------

A fixed vicm of 0.3 V from a resistor left the tail 0.12 V at ss_cold,
because the pfet_01v8 source-gate voltage there is 1.2 V. vicm now comes
from a replica of one input finger below a resistor drop, so it tracks the
pfet threshold (0.14 V at ss_cold, 0.47 V at ff_cold), and its sink was
moved to a low-density mirror that still sinks with vicm at 0.1 V.

2.6 Reset release counted as a clock edge
-----------------------------------------

A NOR in the master stage of the reset counter left the master holding one
after reset, so a release while p1 was high was counted as an edge. The
master gate is now a NAND with the bias-good signal.

2.7 vocm headroom and spread
----------------------------

The vocm reference sets 10 uA through MDR and RG, and the flipped follower
copies the voltage across RG to vocm. MDR and MF were nfet_01v8, whose
source sits at 0.6 V, so at ss_cold their gate xr stood at 1.42 V and left
174 mV across MP5 and 27 mV across its cascode MPC5. Both were in triode,
and vocm followed the supply. MDR and MF are now nfet_01v8_lvt, which gives
the branch 0.31 V at ss_cold (``benches/blocks/bias_startup.sp``,
vocm_headroom_v, schematic).

vocm still spreads over 0.51 to 0.66 V across the corners and 0.47 to
0.69 V with the crossings (``make crossings``, ss_cold_rclow and
ff_cold_rchigh), and moves by 18 to 33 mV between 1.62 and 1.98 V. A hand check explains the corners: 10 uA
through the 57 um res_high_po alone reads 0.479 V (res low, -40 C) to
0.679 V (res high, 85 C) in ngspice, a 14% spread from the kit's resistor
corners. A reference current through one resistor cannot hold vocm within
30 mV of 0.60 V. The headroom fix is the first recorded attempt at that
goal. The MOS devices offer no voltage that is steady over process and
temperature, so a ratio of two resistors would only trade the resistor
spread for that of the voltage across them. Notes 2.9 and 2.10 record a
second and a third attempt with the kit's pnp, both withdrawn. The goal stays in
signoff/pending. Its cost shows at ss_cold_rclow, where vocm is 0.47 V
and the outputs reach down to 0.22 V at 0.5 Vpp: the thd bench reads
-74.6 dBc there against -94.6 dBc at tt (``signoff sim
benches/crossings.toml thd --corner ss_cold_rclow``, extracted first
integrator), still well inside the -50 dBc row and the -60 dBc stretch row.

2.8 Extracted first integrator too slow at ss_hot
-------------------------------------------------

The drawn array carries 0.52 pF of wiring on each summing node, 0.38 to
0.41 pF on each top-plate bus and 0.74 to 0.76 pF on each output
(``signoff run signoff/natif_int1.toml --only pex``), against the 20 to
30 fF estimated on the schematic. The hand estimate was a feedback factor
falling from 0.63 to 0.55 and 24% more load on OTA1, which slows its
settling by about 1.4 times. The int1 bench measured a time constant of
6.3 ns against 4.4 ns on the schematic, and a margin of -5.9 ns at ss_hot
and -1.8 ns at ss_cold on the extraction.

natif_bias now runs the OTAs at 1.5 times their first current (360 uA in
the tail), because the wiring sits inside the common-centroid array and
cannot be made much shorter. MN1 takes 30 uA from three reference fingers
and sets vbp at 1.25 uA/um. RG went from 57.1 to 38.1 um to keep vocm,
and RB from 14.1 to 9.4 um to keep the sink drains at 0.3 V. Failures met
on the way:

* At 1.33 times the current (MP1 with three fingers) the margin at ss_hot
  was 0.03 ns.
* At 1.5 times the current with RB unchanged, the OTA's DC gain at ff_cold
  fell from 66 to 48 dB. The 0.45 V drop across RB lifted the NMOS
  cascodes' sources to within 0.1 V of the output at vocm = 0.51 V, so
  they left saturation.

With RB scaled the OTA gain is 65.5 to 68.3 dB and the phase margin at
least 77.5 degrees in all four networks at the four corners (loop bench),
the slew rate is 60 V/us per side at tt (``benches/blocks/ota_settle.sp``),
and the int1 bench leaves 3.7 ns at ss_hot and 7.5 ns at ss_cold on the
extraction. natif_bias now draws 203 uA at tt, and the filter 1.76 mA
(CI run).

2.9 vocm from a bandgap, withdrawn
----------------------------------

The second recorded attempt at the 0.57 to 0.63 V goal of note 2.7 set vocm
with a current-mode (Banba) bandgap inside natif_bias in place of MP5 and
MPC5. An lvt-input amplifier held the two branches of a 1:8 pair of
pnp_05v5_W0p68L0p68 at one voltage, so each branch carried VBE/R1 +
VT ln(8)/R0, and a mirror copied four times that current into MDR and RG,
which made vocm a ratio of res_high_po resistors times a bandgap quantity.
A start-up device pulled the amplifier's output down until the amplifier
conducted, and R1A was drawn 5% longer than R1B, because with both pnps
off the core could rest at any current through R1 alone.

On the schematic (``scripts/block_sim.sh benches/blocks/bias_startup.sp``
at the four corners and the four crossings) vocm lay within 0.595 to
0.608 V at every corner and at 1.62 and 1.98 V, against 0.472 to 0.690 V
with the single resistor, for 7 uA more supply current. The filter's
pulse bench at tt and its start-up bench at ss_cold passed with it.

A review of the change, which ran natif_bias alone from a 100 ns ramp with
the clock held off and none of the bench's loads, found a second stable
state at ss_hot and at tt (1.62 V). There the start-up device holds the
amplifier's output at 0 V, the core runs at full current, the amplifier's
tail collapses to 27 uV so that the start-up never lets go, vocm stands at
0.80 to 0.81 V and natif_bias draws 439 to 466 uA. A plain operating point
at ss_hot lands on the same state. The review also read vocm moving from
0.600 to 0.691 V at ss_hot for a 1 uA step out of the amplifier's output,
so the loop's DC gain is too low to hold 30 mV against leakage or offset
currents of that order. The bandgap was withdrawn, and natif_bias is back
to the reference current through RG. A third attempt needs a start-up
that releases on the core current, not only the amplifier's, an amplifier
with more DC gain, and an operating-point check without loads or clock in
the block deck.

2.10 vocm bandgap with a two-stage amplifier, withdrawn
-------------------------------------------------------

The third recorded attempt at the 0.57 to 0.63 V goal of note 2.7 kept the
core of note 2.9 (QA and QB, R0, R1A and R1B, MRA, MRB and MRO into MDR and
RG) and changed what the review found. The amplifier gained a second stage,
MA2 (16 x 1 um pfet) with the sink MAS (as MAT), and a Miller capacitor CC
with RZ in series. The inputs were swapped, since MA2 inverts. The start-up
reads the core current itself. MSD, half of MRA, lifts su against the
0.5 uA of MSL, and below about a third of the normal branch current MSK
pulls vg down while MSO holds MA2 off. The schematic is in commit 591e6d7.
The new block deck ``benches/blocks/bias_alone.sp`` runs natif_bias with no
clock and no loads, as a plain operating point and after a 100 ns ramp at
1.62, 1.8 and 1.98 V, and then steps 1 uA out of and into vg.

The figures below come from the schematic of that commit
(``scripts/block_sim.sh benches/blocks/bias_alone.sp CORNER``). vocm and
the cell's current, iref included, are given over the three supplies and
both kinds of run.

============== ================ ================= ===========================
Corner         vocm (V)         Current (uA)      vocm for -1/+1 uA (mV)
============== ================ ================= ===========================
tt             0.604 to 0.608   213 to 242        +0.9 / -1.0
ss_hot         0.603 to 0.608   209 to 218        +1.1 / -1.3
ss_cold        0.604 to 0.610   204 to 219        +1.2 / -1.4
ff_cold        0.601 to 0.605   219 to 231        +0.7 / -0.8
ss_cold_hv     0.604 to 0.610   204 to 219        +0.7 / -0.8
ff_hot_lv      0.601 to 0.606   222 to 230        +1.1 / -1.3
ss_cold_rclow  0.605 to 0.611   223 to 235        +1.2 / -2.8
ff_cold_rchigh 0.600 to 0.604   201 to 381        +0.7 / -0.8
============== ================ ================= ===========================

The second state is gone, and the loop holds vocm within 3 mV for 1 uA at
vg, against 91 mV before. The 381 uA at ff_cold_rchigh (1.98 V) is an
operating point whose reset counter rests at its metastable point, with
q3 at 0.91 V and the por driver and the counter gates conducting. The
vocm reference is in its normal state there. The deck leaves out the por
driver's current for that reason, but not that of the counter's gates.

The attempt failed on its transient. In ``benches/blocks/bias_startup.sp``
with the clock and the bench's loads (same commit, schematic), the loop
rings after the start-up lets go. vocm settles 67 to 1151 ns after por
falls at seven corners (tt 243 ns, ss_cold 67 ns, ss_cold_hv 1151 ns). At
ff_cold_rchigh vocm is still at 0.37 V after 3 us, and at ss_cold_rclow
with 1.98 V at 0.18 V. Where the loop has settled, vocm is 0.601 to
0.610 V, moves by 4.4 to 5.3 mV between 1.62 and 1.98 V, and leaves 0.32
to 0.73 V of headroom, and natif_bias draws 204 to 231 uA with the bench's
loads.

The cause is the loop's large-signal path. MSK takes the core to full current, and the amplifier
then drives it back past the start-up threshold to where both pnps are
off. There R1 (300 kohm) and the pnp and gate capacitance give a time
constant of roughly 0.5 us (hand estimate), so the core returns slowly and
the start-up takes over again. Other compensations were tried at tt on
edited copies of the netlist. The table below gives when vocm settled
against the fall of por.

================================= =============================
CC, RZ and amplifier              vocm settled after por falls
================================= =============================
1 pF, 20 kohm, MSD a quarter      not within 3 us (0.42 V)
1.9 pF, 20 kohm                   2011 ns
1.9 pF, 10 kohm                   424 ns
1.9 pF, 5 kohm                    400 ns
3.2 pF, 5 kohm (commit 591e6d7)   243 ns
1 pF, 20 kohm, twice the current  not within 3 us
1 pF, 10 kohm, twice the current  134 ns
================================= =============================

The filter's benches still met their rows with the committed schematic
(``signoff sim signoff/natif.toml``, natif_bias from the schematic):
cm_startup 4.82 cycles at ss_cold and 4.33 cycles at ss_hot, and at tt f0
0.9989 MHz, gain 0.29 dB and idd 1.774 mA.

natif_bias is back to the reference current through RG, and
``bias_alone.sp`` keeps the state checks without the step. It flags vocm
wherever the resistor leaves the goal. A fourth attempt needs the loop
gain read by Tian's injection over the whole range of core current, from
pnps off to full current, and a start-up that feeds a limited current into
the core instead of taking vg to ground.

3. Benches
==========

3.1 Transient ran twice in batch mode
-------------------------------------

A deck with a ``.tran`` card and a ``.control`` section that calls ``run``
simulated twice under ``ngspice -b``, once for ``run`` and once more at the
end of the batch. Every deck now ends its control section with ``quit``.

3.2 Measures of the netlist are not vectors
-------------------------------------------

A ``.meas`` card in the netlist prints its result, but the control section
cannot read it as a vector. Measures whose results are used again (supply
current, held node voltages) are written as ``meas`` commands inside the
control section.

3.3 Settling stimulus at the wrong time
---------------------------------------

The first settle run stretched the phase 2 of the period that holds the
square wave's edge. There x1 is near its peak and moves by 0.12 V, below the
largest change of one period at 0.5 Vpp (0.153 V). The largest change of x1
comes one period after the edge and that of x2 two periods before it, so
the bench now runs twice with the stretch at period 81 and at period 78,
with a square wave of 0.26 V differential. The deck prints the change of
each output in its stretched phase (step1_v, step2_v).

3.4 Switch injection counted as unsettled output
------------------------------------------------

The first margin script searched for the last exit from the 0.1% band up to
the fall of p2 in the stretched phase. The charge is frozen at the fall of
p2e, and the step that follows is the injection of the opening switches,
which would have read as a settling time of the whole stretched phase. The
search now ends at the fall of p2e in the stretched phase. An output that
settles after the fall of p2e in an ordinary phase still reads a negative
margin, because that time exceeds the window.

3.5 Voltage injection reads a false common-mode loop
----------------------------------------------------

The first loop bench opened each loop with a series voltage source alone.
At the cmfb input the impedances on both sides of the break are capacitive
and of the same size, so the common-mode loop gain never fell below 0 dB and
rose again towards 1 GHz (tt). The bench now uses Tian's double injection,
a voltage and a current run at each break, which is exact for any
impedances. It gives a common-mode margin of 85 to 93 degrees at tt.

3.6 Held common mode off its operating point
--------------------------------------------

cmfb sampled in the short transient sits a few tens of millivolts off the
point where the OTA's own common-mode current is zero, because of the
refresh ripple, so the output holding inductors carried 24.6 uA at tt. Four
Newton steps on each OTA's output inductor current now place the held cmfb
voltage, and every inductor carries under 1 nA.

3.7 First transient step stalls at ss
-------------------------------------

With 1 GH holding inductors the transient of the loop bench stopped at
t = 0 with "timestep too small" at ss_hot and ss_cold, first on a floating
body and then on a switch. The inductors are now 10 H during the transient,
which holds no node over 3 us, and 1 GH from the operating point on. A
1 Tohm shunt on every node of that deck carries the first step.

3.8 Held-network transient stalls at ff_cold
--------------------------------------------

After the bias rework the 3 us transient of the loop bench stopped at
1.4 us at ff_cold with "timestep too small" on an output, in CI's run. Gear
integration of order 2 alone did not carry it. With reltol = 2e-3 in that
deck alone it runs at all four corners (``signoff sim signoff/natif.toml
loop noise``), and the Newton-held operating point still leaves under 1 nA
in every inductor.

3.9 Common mode read between sampling instants
----------------------------------------------

The common mode of the outputs jumps by 15 to 30 mV at every clock edge
when the branch capacitors connect, so a continuous waveform never stays in
a 10 mV band. The start-up script now reads each OTA's output common mode
at the end of every phase 1, where the outputs are held and sampled.

3.10 Start-up of the common mode
--------------------------------

The first whole-filter start-up took 16 cycles at tt against a limit of
five. The outputs rose to the rail during the supply ramp and the summing
nodes followed them through CF, as the review of the plan foresaw, and the
weak references were pulled far off by the switched capacitors while the
filter was held in reset (vicm to 1.13 V, vbref below ground). A reset of
the CMFB (outputs to vocm, cmfb to vbref while por is high) was added. It
then showed that the OTAs' common-mode imbalance during start-up pulls the
unbuffered vocm down to 0.15 V, so the outputs leave reset far from vocm.
With an ideal vocm in the same run the count was about 6 cycles.

The bias was then reworked: vocm is driven by a flipped voltage follower
that sinks the reset current, vbn, vbp and vbnc have their own 20 uA
branches, vbref has 1.5 pF of decoupling, the vicm sink went from 5 to
15 uA, and the CMFB's output reset switches were widened to 8 um. The worst
of the three start-up runs at the four corners is now 3.8 cycles
(``signoff sim signoff/natif.toml startup``, schematic), and the bias draws
146 uA at tt. Failures met on the way:

* A 2 kohm filter between iref and vbn made start-up later, because the
  bench's 10 uA then had to charge the 3.7 pF of sink gates alone.
* A boost device into iref, gated by bias-good, drove iref to 1.4 V and
  drew 11 mA. It was dropped.
* With vbn on its own branch, iref floated above the supply while vbnc was
  still 0 V. A diode from iref into vbnc and a pull-up on vbnc while
  bias-good is low now start the bias.
* vbnc overshot to 1.7 V and drained for 400 ns through 30 kohm. Its
  branch now runs at twice the current through half the resistance.
* A plain NMOS follower on vocm cannot sink, so the outputs dragged vocm to
  1.6 V at the end of the ramp. The flipped follower replaced it.
* A flipped follower on vicm only sources its bias current, and the arrays
  pulled vicm below ground. The tripled diode sink replaced it.

The final output common mode still sits off vocm at the extreme corners
(0.650 V at ss_hot, 0.534 V at ff_cold). No row depends on it, and the
cause has not been found yet.

3.11 Distortion floor of the record
-----------------------------------

After 8 us the filter's own ringing (time constant Q/(pi f0) = 1.58 us) is
still about 45 dB below the tone and leaks into every bin of the 160-point
record. The ideal equations, driven and sampled as the thd bench drives the
circuit, read -82.9 dBc through the FFT, so the -82 dBc at every corner was
the bench's floor. The script now fits DC, the tone, harmonics 2 to 5 and
one decaying pole pair by least squares, and reports the harmonics of that
fit and its floor, the THD that the residual alone would read. The ideal
equations read -157 dBc with a floor of -147 dBc, and the circuit -94.6 dBc
with a floor of -114.5 dBc at tt (``signoff sim`` thd, schematic). A
record whose floor lies above -100 dBc and within 6 dB of its THD fails.

3.12 Switch kick read as the final value
----------------------------------------

On the extracted integrator the settle script reported 142.7 ns at ss_hot
for an output that had settled in 51 ns. The opening switches kick the
output as p2e starts to fall, and the script read the final value 0.1 ns
before the mid crossing of that edge, already 0.11 mV into the kick, which
is more than the 0.1% band of a 0.1 V output. The final value and the end
of the search are now taken 0.5 ns before the crossing, and a test kicks
the output 0.3 ns before a slow p2e edge.

3.13 Start-up with a slow ramp
------------------------------

The startup bench now feeds the inputs through 1 kohm, lets the clock swing
to the supply as it ramps, and adds a 20 us ramp at 1.62 V (ss_hot and
ss_cold). It prints the summing-node common mode above vicm and the lowest
tail voltage once por is released. On the 20 us ramp at ss_cold, por is
released at 13.2 us with the supply at 1.07 V. The summing nodes then rise
0.63 V above vicm and the tail has no voltage until the supply is up, and
the common mode has settled by the end of the ramp (schematic, before the
change of note 2.8). With the bench's new source resistance and the lvt
follower of note 2.7 the fast ramps counted 4.3 and 4.8 cycles at ss_cold
against 3.8 before. The outputs leave the reset at the vocm that the reset
current has pulled down by about 20 mV, and then move to their own common
mode. With the current of note 2.8 and the extracted integrator the worst
of all start-up runs is 3.8 cycles, at ss_hot (CI run).

3.14 Block decks out of date
----------------------------

``make crossings`` found that the OTA and CMFB block decks still used the
CMFB's ports from before por was added, and their stand-in bias at the old
current densities. Both were brought up to date.

3.15 Benches timed out on the extracted integrator
--------------------------------------------------

The extracted first integrator carries about 2700 wiring capacitors, and
its benches run several times longer than on the schematic (the pulse
bench about 9 minutes at tt with six runs sharing the machine). The int1
runs stopped at their 10 minute limit in a CI run that shared the machine
with ``make crossings``. Every bench now has a limit of 20 to 60 minutes.

3.16 Held-network transient stalls at ff with high passives
-----------------------------------------------------------

At the crossing ff_cold_rchigh the 3 us transient of the loop bench stopped
at 0.39 us with "timestep too small" on the source of OTA1's CMFB sink
(``make crossings``). Both reltol = 5e-3 and 200 Newton steps a timepoint
with gmin = 1e-11 carried it, and gave the same margins (79.7 degrees). The
deck keeps reltol = 2e-3 and takes the second.

3.17 Distortion floor at ss_cold
--------------------------------

On the extracted integrator the thd bench read -84.4 dBc at ss_cold with
a floor of -92.2 dBc, 7.8 dB below it, where the other corners and the
mismatch samples left 11.7 to 30 dB (CI run). The residue of the fit lay
at 0.7 to 1.2 MHz, beside the filter's own ringing, and changed from one
block of 20 samples to the next by up to 8 dB, so it looked like noise
rather than a missing term. A second decaying pole pair added to the fit
moved the floor by 1 dB. The same ss_cold deck run by hand with reltol
tightened from the default 1e-3 read a floor of -113.5 dBc at 1e-4 and
-115.1 dBc at 3e-4, with the THD at -83.2 and -83.3 dBc, so the floor was
the simulator's integration error. The thd deck now runs at reltol = 3e-4,
which costs 40% more time than 1e-3.

3.18 Extracted benches three times slower than the schematic
-------------------------------------------------------------

With the extracted integrator CI took 57 to 60 minutes. Magic writes each
finger of a generated device as its own instance, so the extracted
natif_int1 held 438 transistors against about 80 in the schematic, and
ngspice used its Sparse solver. A 40-period cut of the tt pulse deck ran
in 95 s as signed off, 74 s with KLU, 44 s with merged fingers and 38 s
with both, and the schematic in 27 s. Merging changed the sampled output
by under 0.01 uV, and the pulse fit read 0.99893 MHz and +0.285 dB at tt
before and after. The project now extracts natif_int1 itself from a flat
copy of the layout (``layout/extract.tcl``, ``make layout``) with parallel
devices merged, and signoff simulates that netlist after matching it to the
schematic and to its own extraction's capacitance (5051 fF against
5052 fF). A hierarchical extraction was tried first and left out 450 fF to
the substrate (the summing nodes 83 fF against 120 fF), so it was not kept.
The transient decks run with KLU. Its .noise is not supported, so the
loop and noise deck keeps Sparse. With these changes and the model bench
added, ``.ci/run`` on a clean clone of commit 11000f6 took 22 minutes.

3.19 Loop and noise benches on the drawn integrator
---------------------------------------------------

The loop and noise benches open each OTA's loop at its inputs, which the
extracted natif_int1 does not allow, so they ran on the leaf schematics.
``layout/natif_int1.tcl`` now also writes natif_int1_open, a flat copy of
the drawn integrator with each summing node cut 1 um before the OTA's input
and cmfb cut at the OTA's pin, every side a port. It passes DRC and LVS
against ``spice/natif_int1_open.spice``, and the benches inject at the cuts
with the drawn wiring on the network's side. At tt OTA1's unity-gain
frequency fell from 120 and 83 MHz (schematic leaves, phase 1 and 2) to 68
and 48 MHz, and its loop gain from 65.1 and 63.3 dB to 60.1 and 59.5 dB,
because the extraction puts 0.55 pF on each summing node, which lowers the
feedback factor and loads the output (note 2.8, ``signoff sim`` loop, tt). The phase margin rose from
79.5 to 82.3 degrees.

3.20 Held-network transient stalls at clock edges
-------------------------------------------------

With the open view of the drawn integrator the loop bench stalled again,
at 0.34 us on p2e at ff_cold in CI's run and at 0.59 us on an OTA2 source
at ff_cold_rchigh in ``make crossings``, both with "timestep too small" on
a clock edge of the bench's clock source. A largest step of 0.2 ns with
reltol = 2e-3 ran at all eight corners and crossings by hand, but stalled
at ss_hot at 0.54 us on the clock generator's pre1 in the next CI run. The
hand runs had not read signoff's ngspice init file (HSPICE compatibility
mode and one thread), so they did not repeat signoff's runs. With that
file a stall repeats to the timepoint on the same netlist, and three mends
were run at all eight corners and crossings from the decks that signoff
wrote. A largest
step of 0.1 ns stalled at ss_cold_rclow, and vntol = 10 uV with abstol =
0.1 nA stalled at ss_cold at the last timepoint. reltol = 1e-3 with the
0.2 ns step ran at all eight and read the same margins (ss_hot 84.3
degrees for OTA1 in phase 2, as with every mend that ran), so the deck
took it, and CI passed. The CI run after it, on the same deck and circuit,
stalled at ss_cold at 2.0 us on inp. Magic writes the wiring capacitors of
a flat extraction in a new order on every run (970 lines of the extracted
open view differed between the two CI runs, with the same set of
capacitors), which changes ngspice's matrix and with it the steps of the
transient. ``scripts/sort_parasitics.py`` now sorts them after each
extraction, so every run simulates the same netlist. On the sorted netlist
reltol = 1e-3 stalled at ss_cold, reltol = 2e-3 at ss_hot, a 0.1 ns step
at ss_hot and ss_cold_hv, reltol = 5e-4 at three corners and a free step at
ss_cold_hv. reltol = 1e-3 with the 0.2 ns step, vntol = 10 uV and abstol =
0.1 nA ran at all eight and reads the same margins, so the deck takes it.
The crossings in ``doc/crossings.txt`` were recorded with the deck at
reltol = 2e-3 on an unsorted netlist. The stalls move with any change of
the deck or the circuit, so the next change to either must be run at all
eight again. ``.ci/run`` on a clean clone of commit 08e5d86, with the
sorted netlist and this deck, ran the loop bench at all four corners and
ended in SIGNOFF PASS for natif in 25.5 minutes.

3.21 Reset released twice during a slow ramp
--------------------------------------------

The startup bench measured the release of por as its first fall below half
the supply, and during the 20 us ramp at ff_hot_lv it read 0.05 V, where por
only wanders about vdd/2. The waveform (``make crossings``, ff_hot_lv, slow
ramp) shows por rising near 0.45 V, falling near 0.70 V, rising again near
0.97 V and falling for good at 12.1 us, 0.98 V. The cause was not traced.
The bias-good detector and the clock, which follows the supply, both run
at well under 1 V, so the two counted p1 periods can pass before the bias
is near its working point. The bench now reads the last fall, which lies at 0.98 V at
ff_hot_lv and 1.23 V at ss_cold_rclow, and at the full supply elsewhere. In
every case the output common mode is within 10 mV of its final value by the
end of the ramp, so the row is met, but the reset does not hold the
filter until the supply is near its working range. A detector that also
watches the supply would fix it and is not built.

3.22 Sign-off on the macro over the time aim
--------------------------------------------

With every bench on the extracted macro, the CI run of commit 021dd11
ended in SIGNOFF PASS for all three configurations but took 45.9 minutes
against the aim of 30. At ss_hot the pulse run took 221 s against 164 s on
the drawn first integrator with the other cells as schematics, the thd run
443 s against 368 s and the model bench 587 s against 191 s. The model bench
had taken on the clock block deck, which now simulates the clock generator
with both extracted integrators and the bias as its load (about 180 s), and
the loop deck on the open macro for the gain check. The configurations also
ran one after the other, and the fault runs at the end of each left most
cores idle. Three changes followed. The model bench reads the integrating
window from the clocks of its own pulse run on the macro, the CA slip is
aimed at the typical corner's function row instead of every corner, and
``.ci/run`` starts the three configurations side by side.

The CI run of commit e9bd0e2 on a clean clone, with these changes and the
fit of note 4.2, took 27.2 minutes on eight cores, all three
configurations ending in SIGNOFF PASS. natif.toml's rows took 1273 s and
its two fault runs 327 s, while natif_int1.toml and natif_filter.toml ended
within its first 20 minutes. The model bench at ss_hot took about 560 s of
it, with up to eight runs sharing the cores.

3.23 Held-network transient stalls on the macro's open view
------------------------------------------------------------

``make crossings`` on the extracted macro stalled the loop bench's 3 us
transient at ss_cold_hv at 0.196 us with "timestep too small" on the inner
drain node of one transistor of the open view. The other seven corners and
crossings ran. A retry inside the deck with reltol = 2e-3 ran to the end,
but the aborted first analysis stays in the log and signoff rightly counts
the run as failed, so the retry was dropped. The inner drain and source
nodes of the kit's transistors carry no capacitance of their own, and the
stall is a step that halves without end on such a node. A shunt of 10 aF
from every node to ground (ngspice's cshunt, against the 1 fF and more of
every wired node) gives them one. With it the loop bench ran at all four
corners and four crossings (``signoff sim``, loop alone), read pm 83.6
degrees and cm_pm 85.2 degrees at ss_cold_hv, and read the other seven
corners' margins as before to 0.01 degree (81.72 and 78.91 degrees at
their worst, ff_cold and ss_cold). ``make crossings`` was then run again
with the deck.

3.24 Crossing block decks on the leaf schematics
-----------------------------------------------

The first ``make crossings`` on the extracted macro still ran the block
decks on the leaf schematics, with only the integrators extracted. There the
clock generator's non-overlap read 0.76 to 0.77 ns at ff_cold_rchigh and
0.97 to 1.00 ns at ss_cold_hv (biquad's and cascade's loads), at or under
the budget's 1 ns, while the drawn cell, which every
filter bench simulates, is slower by its wiring (note 6.5). The block decks
now run the drawn leaves: ``make extracted`` has signoff extract each leaf
(flat, with the schematic's port order and net names), and
``scripts/merge_fingers.py`` merges each device's parallel fingers, as
Magic's own extraction of the integrators does. Finger by finger, the
bias start-up deck had not finished its first of three transients after
18 minutes at tt, against 3.1 minutes merged. At tt the two netlists read
the same figures to within 0.1%: non-overlap 1.6211 and 1.6217 ns,
integrating window 46.693 and 46.691 ns, phase margins within 0.01 degree
and the bias current within 0.002 uA (block decks at tt, both netlists).
The bias alone deck read the por driver's current through a device name,
which the extraction does not keep; a nodeset on the counter's last output
now holds por high at the operating point instead, as at power-up, and the
cell draws 199.9 to 210.7 uA there at tt.

4. Measurement known answers
============================

4.1 Q of the unprewarped ratios
-------------------------------

The review of the plan quotes Q = 5.31 for ratios with d = k/Q set in the S
plane. The poles of those ratios, computed from the equations both from the
roots in z and through the S plane, give Q = 5.325 with
d = 0.063359. The fit's known-answer test uses 5.325.

4.2 Q moved by where the pulse falls
------------------------------------

``make pulse-shift`` on the extracted macro, after the fit was moved to
start two periods before the pulse, read a gain at centre of 0.2733 dB with
the pulse in mid-phase 2 and 0.3052 dB with it moved by T/2 into mid-phase
1, 0.032 dB apart against the 0.02 dB of review R2 (the schematic had read
0.0001 dB). Q read 4.9472 and 4.9685, and f0 0.99799 and 0.99798 MHz. Fits
from any start between period 2 and the pulse read the same, so the fit's
window was not the cause. From the two runs, the response to a phase-2
sample and to the phase-1 sample one half period later were separated: each
rings with Q = 4.970 and 4.969 (a fit of its ringing alone), and they
differ by about 0.13 mV of 23 mV in their first periods, so a phase-1
sample carries slightly more charge than a phase-2 one on the drawn macro.
The one regression of poles and numerator assumes equal charges, and with
the pulse in mid-phase 2 it tilted the poles to absorb the difference.

The fit now takes the poles from the ringing after the pulse alone and the
numerator, with the poles held, from two periods before the pulse on. By
hand from the same runs, it reads Q = 4.9668 and 4.9687 and gains of
0.3031 and 0.3055 dB, 0.0024 dB apart, and the model (Q = 4.9711 at tt)
lies 0.09% from the transistors' Q instead of 0.48%. The known-answer test
gives the equations a phase-1 charge 1% above the phase-2 one: the fit
returns the poles to 1e-6 with either pulse placement, and the earlier
regression reads Q 0.52% low with the pulse on phase 2 of one period and
phase 1 of the next, near the 0.43% seen on the macro. Every figure of the pulse fit moves
with this change: Q by about +0.4% and the gain at centre by about
+0.03 dB at tt, and f0 by less than 0.003%.

5. Planted faults
=================

5.1 A slip that the loop bench does not see
-------------------------------------------

The first planted fault tried on the loop bench, the shortest bench, wired
the OTA's main folding sinks to cmfb instead of vbn, so that the CMFB drives
the whole sink. The common-mode loop gain rose by only 2.5 dB and the
common-mode margin fell from 85 to 78 degrees at tt (``signoff sim`` on a
patched copy), which the 60 degree row does not catch. The common-mode loop
is set by the CC and CS divider more than by the sink share. The first
circuit fault is therefore a unit-count slip on CIN, caught by the gain row
of the pulse bench.

5.2 The layout fault
--------------------

The layout fault draws the last CF1 unit of the N side as a dummy. Its
plates are then shorted and netgen drops it, so LVS of natif_array1 and
natif_int1 fails with the N side of CF1 at 1364.3 um2 of MIM against
1387.8 um2 in the schematic (``signoff run signoff/natif_int1.toml --only
lvs`` on a patched copy).

5.3 The CIN slip moved to CA
----------------------------

The first circuit fault typed CIN as 6 units. Since the filter simulates
the extracted first integrator, that slip only reaches the benches if the
fault's copy draws the layout again. The first try of that reported
outp shorted to the substrate, which came from the array drawn over its
older self (note 6.3), and with that mended the CIN slip draws and matches
in LVS. The circuit fault was nevertheless moved to a slip that needs only
the netlist: CA of natif_array2 typed as 9 units instead of 8, which the
equations put at f0 = 1.058 MHz and Q = 5.32, and which the function row
catches.

6. Layout
=========

6.1 Generated devices written back from the assembly
----------------------------------------------------

The first assembly script ended with ``writeall force``, which wrote every
loaded cell back, the generated device cells of the three blocks among
them. Written from that session they lost what their extraction needs, and
all four cells then failed LVS with dozens of open nets. The assembly now
saves natif_int1 alone.

6.2 Faults met while drawing the blocks
---------------------------------------

* A generated device with one finger has a gate contact at both ends, and
  the unused one is below the 0.083 um2 metal1 minimum area. Each unused pad
  is grown to 0.29 x 0.29 um, or covered by a 0.5 um patch.
* Magic keeps an empty start-up cell, which ``writeall`` cannot save. Each
  script deletes it after ``load``, and clears the cell first, because
  ``load`` reads an older layout of the same name.
* The OTA's device rings with vias on all four sides collide at the
  corners (mcon.1, met1.1), and rings overlapped to share a side put their
  contact rows too close. Ring vias cover 90% of each side, and rings sit
  0.6 um apart joined by metal1 bridges.
* A 0.26 um via1 on a 0.23 um source or drain stripe failed via.5a 2336
  times. Every via1 now has its own metal1 and metal2 pads.
* The input pair's bodies are on tail in the schematic. With them on vdd,
  LVS reported vdd on two pfet bodies, so the pair has its own n-well on
  tail, 1.3 um from the dummies' vdd wells.
* In the array, a via2 and via3 stack between a metal2 lane and a metal4
  line left a 0.18 um2 metal3 landing (met3.6, 348 hits). The landings are
  0.5 um squares.
* The first array routed the summing-node and top-plate tracks across the
  p1e and p2e gate links of the top-plate switches. MTOPSUM now takes both
  tracks from its right side, and MTOPICM takes its top plate along the
  axis, below its gates.
* The assembly's supply rail started at the centre of a via2 pad and left a
  0.25 um notch in metal3 (m3.2). The rail starts 1 um further left.

6.3 Array drawn over its older self
-----------------------------------

The array script did not clear the cell that ``load`` read back from an
earlier build, so every rebuild drew the array again on top of itself and
added a label and port numbers. A clean build was right, but a patched copy
built over an old one was not, and the first run of the layout fault
reported shorts that the fault does not make. Every block script now starts
from ``start_cell`` in ``layout/draw.tcl``, which clears the cell.

6.4 Second integrator on the first's frame
------------------------------------------

natif_array2 and natif_int2 are drawn by the same procedures as the first
integrator, which moved from ``natif_array1.tcl`` and ``natif_int1.tcl``
into ``layout/draw.tcl``. The first integrator's layout came out the same,
and its extraction byte for byte. Faults met on the way:

* With MTOPSUM at W = 4 um and nf = 1 centred at 2 + W/2, the via2 pad on
  the topp track sat 0.125 um from the top-plate strap (met2.2, 10 Magic
  and 4 KLayout errors). The top-plate switches are now centred at 4.5 um
  whatever their width.
* The layout fault patched ``natif_array1.tcl`` at lines that moved into
  ``draw.tcl``, so it no longer applied. It now patches ``draw.tcl``.

6.5 Clock generator drivers for the extracted load
--------------------------------------------------

* With the first sizes and the extracted first integrator as load, the
  clock block deck gave 0.49 ns edges and a lead of 1.00 to 1.02 ns at
  ss_hot (``benches/blocks/clkgen_timing.sp``, schematic clock generator).
  The 0.3 to 0.4 pF lumped loads of the old deck were below the extracted
  gate and wiring load. Drivers and predrivers were scaled by about 4.5
  times for the cascade's load of about 2.5 times the biquad's.
* The larger drivers loaded the lead stage, and the lead reached 0.97 to
  0.99 ns at ss_cold with the cascade's load. MPL1A was strengthened to
  1.9 um at L = 0.35 um.
* With the delay chain at L = 0.75 um the cascade's load left a window of
  44.76 ns at ss_cold, under the 44.8 ns budget, so the chain was shortened.
* The first drawn cell (delay devices at L = 0.65 um) passed on its
  schematic, but extracted it gave a non-overlap of 3.46 ns and windows of
  44.49 and 44.29 ns (``clkgen_cascade.sp``, ss_hot). The wiring on the
  minimum-size delay nodes (3.8 fF each) slowed the chain by about 40%. The
  chain is now L = 0.45 um, centred on the extracted cell, so the
  non-overlap of the schematic clock generator alone reads 0.76 ns at
  ff_cold. Every bench simulates the extracted cell, where it reads 1.10 ns
  or more.

6.6 Bias drawn for the cascade
------------------------------

* With the cascade's four CMFB output resets on vocm, vocm rose to 0.681 V
  at tt and 0.743 V at ss_cold during the reset, because the follower's
  2 um shunt MS ran out of drive (``benches/blocks/bias_startup.sp``,
  schematic). MS is now 4 um, which holds vocm within 2 mV of the biquad's
  figure.
* Each res_high_po resistor split into series segments added about 0.98 um
  of equivalent length for each extra segment head, and the extracted vocm
  came out 30 to 42 mV high at every corner. The schematic shows the
  segments, with their lengths shortened to keep each total, and the
  extracted vocm now lies within 3 mV of the schematic's.
* With p1's pin next to vocm's, p1 ran the length of the routing channel
  beside vocm and the follower's gate bus (22 and 18 fF), and the extracted
  vocm rippled by 22 mV. p1 now leaves on metal3 next to its own gates.
* MIM bottom plates merged into the vss plane failed capm.2b and capm.11.
  Each unit sits in a hole of the plane and reaches it through its own
  metal4 strip and via3.
* ``magic::gencell`` placed resistors and capacitors away from the box
  given. Every device is generated once and placed centred with getcell.
* Ring vias covering 90% of the sides of the 0.5 um devices gave mcon and
  metal1 errors at the corners; 50% is clean. Source ties that joined the
  dummies' metal1 into sheets wider than 3 um came too close to a gate
  contact, and stop 0.3 um below the stripe top.
* The first cascade case of the start-up deck hung the whole integrators on
  1 Tohm links, and a 3 us run took over 10 minutes. The load is now the
  OTA and CMFB pairs with a switched model of the arrays' vicm switches.

6.7 Macro assembly
------------------

* The first floorplan took the bias as 37 um tall from its rail labels, but
  the cell is 67 um tall, and it overlapped the integrators' bus (2733
  met3.2 errors in Magic). The blocks are now placed from their bounding
  boxes and their rails found from their labels.
* In the open view the ports lpp and lpn were placed where the macro
  already had inner-net labels of the same names, and ``port make`` took
  the old labels, so the extracted open view had no lpp or lpn port. The
  ports now sit 20 um away.

7. Model
========

7.1 Tasks of the testbench refused by Icarus
--------------------------------------------

Icarus 13 stopped at elaboration with "sorry" for a task port with an
unpacked dimension (the flags of the parameters seen in one set) and for a
``ref`` port (the clock that one task should drive). The flags are a
packed vector, and the phase task takes the phase number. Icarus also warns
that a real variable in ``always_ff`` cannot be synthesised, so the model
uses plain ``always`` blocks.

7.2 vvp reports $fatal on stdout
--------------------------------

A testbench that stops on ``$fatal`` exits 1, but vvp prints the message on
stdout and leaves stderr empty. ``scripts/model_run.py`` takes the line
that starts with FATAL from stdout, so that a failed run names its cause.

7.3 Yosys cannot read the model
-------------------------------

``read_slang`` in Yosys 0.69 fails an internal assertion on the real ports
of natif_model, because its elaboration handles only bit-stream types. The
model is checked with ``verilator --lint-only -Wall`` instead, which passes
with no warning. The testbench alone draws warnings for its scan targets
and its delays computed at run time.

7.4 Leak of a finite gain
-------------------------

The first test of A0 = 40 dB expected Q to fall by about 0.46, counting
CF/A0 as a leak. The charge balance shows that CF's share only scales the
integrator gain, and the leak is the branch capacitors over A0. Each leak L
adds L/2G to d, 0.0038 in all, and Q falls from 4.979 to 4.708 while f0
falls from 1.0010 to 0.9905 MHz. The model agrees with the closed form to
within 1e-13.

7.5 Capacitor spread below the plan
-----------------------------------

The kit draws every cap_mim_m3_1 instance with 2.8% over the square root of
its area in um2. The drawn unit is 4.85 um square, and the kit's metal3
bias of -0.025 um makes it 4.825 um, which gives 0.58% a unit against the
0.56% of a 5 um square. The model draws every unit of both sides on its own
(seed 7, 1000 draws). The 3-sigma spreads are given in the following table,
with a hand estimate from the log sensitivities of the poles and
sigma/sqrt(N) for a branch of N units. f0 moves by 0.469 times the relative
change of CB and CA and by -0.469 times that of CF1 and CF2. Q moves by -1.0
for CD, 0.56 for CB and CA, 0.44 for CF1 and -0.56 for CF2.

+------------------------------+----------+----------+
| Case                         | f0       | Q        |
+==============================+==========+==========+
| Plan                         | 0.44%    | 1.0%     |
+------------------------------+----------+----------+
| Hand estimate, one side      | 0.391%   | 0.986%   |
+------------------------------+----------+----------+
| Model, both sides drawn same | 0.392%   | 0.961%   |
+------------------------------+----------+----------+
| Hand estimate, two sides     | 0.276%   | 0.697%   |
+------------------------------+----------+----------+
| Model, two sides             | 0.271%   | 0.689%   |
+------------------------------+----------+----------+

The differential loop follows the mean of the two sides, which divides the
spread of one side by the square root of two. The plan's figures are close
to those of one side, so the model's spread is the lower one. With a unit sigma of 0
the spread is below 1e-13%, the round-off of the fit.

7.6 Model against the transistors
---------------------------------

The model bench (``signoff sim signoff/natif.toml model``, extracted first
integrator) reads the OTA's DC gain from the ota_loop block deck (64.3 dB at
ss_hot to 69.9 dB at ff_cold), the integrating window from the clock
generator's deck (45.4 to 47.2 ns) and the settling error at the end of that
window from the ota_settle deck in each OTA's phase-2 network. The settling
error reads 0 to 2.5e-5, at the floor of that deck's holding inductors, so it
moves f0 by under 1e-5. The model's f0 lies 0.16% (tt) to 0.23% (ss_cold)
above the transistor fit at every corner, against the 0.5% allowed. The
model's own f0 lies 0.04% below the ideal 1.0010 MHz, which is what the
40 dB case of note 7.4 gives when scaled by 1/A0 to 67 dB. Of the 0.16% at
tt, 0.10% comes with the extraction: the pulse fit reads 0.9999 MHz on the
schematic leaves (``signoff sim signoff/natif.toml pulse --corner tt
--schematic``) and 0.9989 MHz with the drawn integrator, and the model reads
only the MIM units, not the wiring between them. The cause of the rest was
not isolated.

7.7 Model against the transistor fit over frequency
---------------------------------------------------

``make sweep`` runs the model bench at the four corners on the extracted
first integrator with the schematics of the other cells, and sets the
model's tone response beside the response of the transistor pulse fit and
the ideal H(z) in ``doc/model_sweep.txt``. The model's f0 lies 0.16% to
0.23% above the transistors' at every corner, so the largest difference
between 0.9 and 1.1 MHz is a phase step just below f0 and a gain step at
the edges of the passband. The hand estimates in the following table take
a resonator's phase slope of 2Q per unit detuning, and a gain slope of
4.34 dB per unit of 2Q times the detuning at the -3 dB points.

+----------+-------------+----------------+----------------+----------------+----------------+
| Corner   | f0 error    | Phase, run     | Phase, hand    | Gain, run      | Gain, hand     |
+==========+=============+================+================+================+================+
| tt       | 0.162%      | 0.96 deg       | 0.93 deg       | 0.073 dB       | 0.070 dB       |
+----------+-------------+----------------+----------------+----------------+----------------+
| ss_hot   | 0.207%      | 1.16 deg       | 1.19 deg       | 0.103 dB       | 0.090 dB       |
+----------+-------------+----------------+----------------+----------------+----------------+
| ss_cold  | 0.225%      | 1.33 deg       | 1.29 deg       | 0.104 dB       | 0.098 dB       |
+----------+-------------+----------------+----------------+----------------+----------------+
| ff_cold  | 0.169%      | 1.08 deg       | 0.97 deg       | 0.087 dB       | 0.073 dB       |
+----------+-------------+----------------+----------------+----------------+----------------+

The sweep table first printed its frequencies in MHz to four decimals, and
its test read the ideal gain back 0.004 dB off at 0.1 MHz, where the gain
rises by 20 dB a decade. The frequencies are now printed to 1 Hz.

7.8 Monte Carlo of 10,000 draws
-------------------------------

``make montecarlo`` draws every unit of both sides 10,000 times (seed 7,
unit sigma 0.58%) around the tt parameters of the sweep's model bench run,
and records both histograms in ``doc/montecarlo.txt``. The 3-sigma spreads
are 0.275% for f0 and 0.693% for Q, against 0.276% and 0.697% by hand
(note 7.5) and 0.271% and 0.687% from the bench's own 1000 draws. The sigma
of 10,000 draws is known to within 0.7%, and that of 1000 draws to within
2.2%, so the three agree.

7.9 Transistor mismatch samples against the model
-------------------------------------------------

``make mismatch-transistors`` runs the pulse bench at tt with 20 mismatch
samples. Each sample's header loads the kit's tt_mm section, which sets
MC_MM_SWITCH to 1, and every cap_mim_m3_1 unit is an instance of its own in
both the extracted integrator (250) and the natif_array2 schematic (110), so
the kit draws every unit. signoff loads the kit's combined models, in which
a MIM capacitor draws 0.47% over the square root of its area on a unit
widened by 0.15 um (SKY130 combined ngspice models, global mismatch
parameter sw_mm_cmim and capacitor parameter sw_cap_mim_dw). A 4.85 um unit
therefore has 0.094%, against the 0.58% of the reference device model that
the model's UNIT_SIGMA follows (note 7.5). With a unit sigma 6.2 times
smaller, the hand estimate of the samples' 3-sigma spread is 0.044% for f0
and 0.11% for Q. ``doc/mismatch_transistors.txt`` compares the samples with
the model at both unit sigmas.

The bench's own fit, which starts at the first period, gave a 3-sigma
spread of 2.2% for f0 and 18% for Q over the 20 samples, with f0 up to
1.026 MHz and Q down to 3.92 (seed 15). The outlying samples start with an
output step of up to 24 mV in the first two periods, as the offsets of the
sample settle after the reset is released, and the fit's residual is ten
times that of the plain run. That settling holds more than the loop's two
poles, so the fit takes part of it into f0 and Q. Fitted from period 10,
the same records give the results in the following table, and the plain tt
run moves by 0.006% in f0 and -0.13% in Q. The sigma of 20 samples is
known to within 16%, and its 95% interval runs from 0.76 to 1.46 times
the sample sigma.

+------------------------------+--------------+--------------+
| Case, 3-sigma over the mean  | f0           | Q            |
+==============================+==============+==============+
| Samples, fit from period 0   | 2.19%        | 18.4%        |
+------------------------------+--------------+--------------+
| Samples, fit from period 10  | 0.045%       | 0.24%        |
+------------------------------+--------------+--------------+
| Model, unit sigma 0.094%     | 0.044%       | 0.11%        |
+------------------------------+--------------+--------------+
| Model, unit sigma 0.58%      | 0.271%       | 0.687%       |
+------------------------------+--------------+--------------+

The f0 spread from period 10 agrees with the model at the unit sigma of
the models that signoff loads. The Q spread is twice the model's, which
leaves the transistors' own mismatch and the remaining start-up in the fit
(0.13% on the plain run) to account for the rest. The model's 0.58% is
therefore six times conservative against the simulated kit. The sign-off
rows judge the pulse fit on plain runs alone, where starting it at period
10 moves f0 by 0.006% and Q by -0.13%.

7.10 Centre frequency at the fast clock
---------------------------------------

``make fast-clock-model`` runs the model bench at ss_hot and ss_cold with a
20.48 MHz clock and records the model's f0 beside the transistors' in
``doc/fast_clock.txt``. The ideal ratios give exactly twice the 10.24 MHz
f0, and the halved integrating window (21.0 to 21.1 ns) leaves a settling
error of 0.20% to 0.27% on the first OTA and 0.06% to 0.12% on the second.
Each error scales its integrator's gain, so f0 falls by half their sum. The
hand estimate in the following table is twice the transistors' f0 of
``make sweep`` less that share.

+----------+----------------+----------------+----------------+----------------+
| Corner   | Hand estimate  | Transistors    | Model          | Model error    |
+==========+================+================+================+================+
| ss_hot   | 1.9933 MHz     | 1.9924 MHz     | 1.9976 MHz     | +0.26%         |
+----------+----------------+----------------+----------------+----------------+
| ss_cold  | 1.9936 MHz     | 1.9940 MHz     | 1.9983 MHz     | +0.22%         |
+----------+----------------+----------------+----------------+----------------+

Both corners meet the stretch limits of 1.98 to 2.02 MHz, and the model
keeps the offset of 0.2% that it has at 10.24 MHz. signoff judges the
bench's f0 and q rows at the fast clock too, whose limits hold at
10.24 MHz, so its run ends with exit 1. The target leaves that status
aside, and the script fails a corner whose run printed no figures or left
no model.json.

The table above was made on the extracted first integrator. Run again on
the extracted macro with the fit of note 4.2, the transistors read
1.99103 MHz (ss_hot) and 1.99386 MHz (ss_cold) and the model 1.99257 and
1.99349 MHz, +0.077% and -0.018% from them, against +0.05% to +0.08% at
10.24 MHz. The transistors' Q reads 5.061 at ss_hot
against the model's 4.974, where the first OTA does not settle in the
halved window.

7.11 Runs of the sweeps
-----------------------

The thd bench carries the thd_mismatch row with five samples, so
``signoff sim`` ran five mismatch transients after the plain tt run, each
as long as it. The target that records the tt spectrum passes
``--samples 0``, which leaves that row out.

In the same way the sample run of the pulse bench also runs the bench's
own rows, at tt and at 20.48 MHz, which makes 22 runs. The script reads
only the folders named CORNER_sample_N as samples, checks that each deck
sets MC_MM_SWITCH to 1 and that no two share a seed, and gives the plain tt
run as the nominal.

signoff takes the project from the folder it is started in. A background
thd run was first started from the shell's own folder, which was the main
work tree, and wrote its run folder there. It was stopped and its folder
removed. Every target runs from the project root.

matplotlib was not installed. The Python packages are now listed in
``requirements.txt``, which CI installs.


7.12 Wiring that moved the model the wrong way
----------------------------------------------

The model first took the extracted capacitance between each branch's own
plate nets and counted a summing node's capacitance to the opposite output
against CF. With the drawn first integrator the model's f0 rose by 0.13%
and its error against the transistors grew from 0.15% to 0.28% at tt
(``signoff sim signoff/natif.toml model``). A run with the two couplings
from the summing nodes to the opposite outputs (26.8 and 23.9 fF) removed
from the netlist moved the transistor fit from 0.99896 to 0.99514 MHz,
against 0.43% by hand, so that sign was right. The cause was what the
first count left out: each top-plate bus sees the other side's bottom
plates (4.6 fF from topp to CB's N plate) and both outputs (7.5 and
8.8 fF), which act as branches and feedback of the opposite sign. Counted
so, the model reads 0.061% from the transistors at tt, and on the drawn
macro 0.053%, of which the wiring explains 0.196% out of the 0.249% left
by the MIM units alone.

7.13 Integrators beside the macro
---------------------------------

The clock decks of the model bench load the clock generator with
natif_int1 and natif_int2, so signoff's netlist holds them beside the
macro, and the capacitor count found CF1 in two cells and stopped. Where a
netlist holds natif_filter, the count now reads it alone. The OTA block
deck also printed the input pair's gm by device name, which the extracted
OTA does not have, and that print was removed.

7.14 Mismatch samples with the fit from the pulse
-------------------------------------------------

After the pulse fit was changed for review D1 (poles from the ringing after
the pulse, numerator from two periods before it, note 4.2), ``make
mismatch-transistors`` was run again on the extracted macro, 20 samples at
tt on 3 cores in 25 minutes. Every sample lies inside the specification's
bands: f0 0.99777 to 0.99870 MHz and Q 4.956 to 4.971, against
0.99797 MHz and 4.967 for the plain tt run. The script now reads the bands
from the locked limits and lists any sample outside them. The record also
gives the earlier fit, one regression of the whole record from period 2,
which on the same runs reads f0 from 0.99211 to 1.02686 MHz and Q from
4.23 to 5.89, with four samples outside the f0 band and five outside the Q
band, the fault that the review found.

The 3-sigma spread over the mean is 0.086% for f0 and 0.225% for Q. By
hand, the capacitors alone at the kit's unit sigma of 0.094% give 0.044%
and 0.11% (model, 1000 draws), so the samples spread twice as far as their
capacitors in both, and the transistors' own mismatch accounts for the
rest; in the model at tt a 30% change of the OTA gain moves Q by 0.1% and
f0 by 0.03%. The samples stay well inside the model's spread at its
conservative unit sigma of 0.58% (0.27% and 0.69%), which the f0 and q
rows use. A first run of this record, with the fit from two periods before
the pulse in one regression, read a Q spread of 0.75%: the charge of a
phase-1 sample against a phase-2 sample (note 4.2) differs from sample to
sample, and that fit turned the difference into Q. The first record of all,
with the second integrator a schematic and the fit from period 10, read
0.045% and 0.24%.

