=============================
arrow-mixer design notes
=============================

1. Purpose
==========

Each entry below is a design failure met while the mixer was built, with its
cause and the fix that was made. Figures are at tt unless a corner is named.
Sections 2.1 to 2.14 and 3.1 to 3.7 come from the first cut, on the
schematic, partly from block testbenches that are not kept in the project.
Sections 2.15 to 2.18, 3.8 to 3.11 and 4 come from the project's benches
under ``signoff sim``, on copies of the project that held each change. Where
the core was drawn by then, they say whether its extraction or its schematic
was simulated; the other blocks are always schematic. Section 3.12 comes from
runs of the sequencer's OpenROAD flow, and section 6 from the model bench at
the three corners, with the core extracted. Sections 2.19, 3.13 to 3.15, 4.6
and 7 come from the work on the IIP3 stretch row and on gain control, on the
extracted core unless noted. Sections 3.16 and 8 come from the drawing of
the LO and IF buffers and the CI runs around it, on the extractions unless
noted.

2. Circuits
===========

2.1 Reference started without its start-up device at ff_hot
-----------------------------------------------------------

With an all-lvt PMOS mirror the beta multiplier left its zero state 2.6 us
after a 1 us ramp at ff_hot, with the start-up device removed. A
pfet_01v8_lvt of W 30 L 0.5 leaks 0.39 uA at 85 C with no gate drive, which is
enough to start the loop, so the start-up device was not what started it and
a fault in it would have gone unseen. The mirror devices are now pfet_01v8
(50 fA of leakage), and only the cascodes stay lvt for headroom.

2.2 Reference headroom at ss_cold
---------------------------------

A first draft with pfet_01v8 mirrors and cascodes needed 1.28 V of source-gate
voltage at 43 uA, which left the K = 4 device about 0.2 V of drain headroom at
ss_cold. The cascodes and their bias diode were changed to pfet_01v8_lvt.

2.3 BSIM4 parameter stop on a long pull-up
------------------------------------------

A pfet_01v8 of W 0.42 L 20 in the start-up sense branch stopped an ss transient
with "Fatal: Pclm is not positive". The device was shortened to L 10, which
still gives the intended 1 uA.

2.4 IF buffer sinks above their ratio
-------------------------------------

The follower sinks carried 4.84 mA against a W 4 input diode with 10 um
fingers, then 4.73 mA with matched 5 um fingers, because their drains sit
below the diode voltage. The sinks now have 86 fingers rather than 90, for
4.50 mA.

2.5 Tail and bleed currents low in the core
-------------------------------------------

The tail device M7 sits at 0.25 V against 0.62 V on its diode, and channel-length
modulation left the tail 9% short of 4 mA. M7 now has 88 diode fingers rather
than 80, and the bleed mirror 26 rather than 24 for the same reason. A later
widening of the core's input diode left the bleed-bias copy at its old width
and halved the bleed current; the copy now matches the diode.

2.6 First IF pole too low
-------------------------

The drain junctions of a 945 um bleed PMOS of L 1 put the first IF pole near
310 MHz, against the 500 MHz of the plan. The bleed sources were shortened and
narrowed. With the IF buffer input on the load nodes the pole was still near
290 MHz, so CF was first kept at 0.1 pF, enough to shunt the sum products
(near 2.7 GHz) ahead of the followers. Section 4.2 takes it down to 35 fF.

2.7 Core IIP3 limited by the bleed sources
------------------------------------------

The first core reached only +8.4 dBm of IIP3, because the bleed PMOS had a
Vdsat of 0.18 V where the two-tone IF peaks left it 0.2 V, and the gm drain
dipped at each LO crossing. Short-L bleed sources (Vdsat 0.13 V) and a wider
quad (W 200), which raises the gm drain, brought the core to +10.6 dBm. A
longer bleed L buys gain and costs IIP3 (L 0.75 gave +5.8 dB and +9.0 dBm).

2.8 Model bin not found for a wide tail
---------------------------------------

Without ngspice's hsa behaviour the kit's model bins are chosen by the total
W, and the top bins end at 1010 um, so a tail of W 1408 found no model. Every
device is now at most 990 um wide.

2.9 LO common-mode level from a follower
----------------------------------------

An open-loop level made by a PMOS follower on RFCM could not give a slope of
one within the 0.15 V left above it, and it moved with the PMOS threshold over
the corners. The LO buffer now holds a resistor division of its output common
mode at RFCM with a small loop, which tracks the RF common mode within 16 mV
at all three corners. A first check by hand gave 84 degrees of phase margin
at tt; the cmloop bench (section 4.3) gives 87.2 degrees.

2.10 Too little gain to square a 0 dBm LO
-----------------------------------------

Three CML stages gave a small-signal gain near 4, too little to square a 0 dBm
sine, and the edges were 110 ps into a light load. A fourth stage, a wider mux
pair and a 0.8 V swing from the third stage brought them near 65 ps.

2.11 LO leaking through the idle chain in HOLD
----------------------------------------------

In HOLD the balanced high-gain chain amplified LO leaking through the idle LO
pair to 198 mV peak to peak at the quad gates. The tails of the second and
third stages now open in HOLD, which leaves 0.02 mV. The first decode of HOLD
starved those tails whenever TEST_P and TEST_N crossed in LO mode and gave
248 mV glitches, so a parallel tail switch on the inverted LO_SEL keeps them
closed in LO mode (9 mV left).

2.12 mult on a resistor does not parallel it
--------------------------------------------

In the kit's model, mult on res_high_po scales only the mismatch and does not
put resistors in parallel. Parallel resistors are drawn as repeated instances.

2.13 LO edges into the real quad
--------------------------------

The LO buffer was sized for 150 fF per output, but the quad of W 200 presents
about 0.4 pF per LOB pin, and the edges grew from 72 ps to 174 ps. The
switching loss at LO 0.9 GHz then lowers the conversion gain at 1.0 GHz, and
test_gain reached +1.71 dB at ss_cold against the 1.5 dB limit. The output
stage now carries 8.0 mA rather than 5.5 mA into 87.5 ohm loads and a 12.5 ohm
common top, which gives 154 ps at tt and 170 ps at ss_cold and restores the
swing at ss_cold (the earlier stage gave only 0.235 V per side there, because
the loop fixes the drop across the loads at VDD minus 1.35 V). More current
buys less speed than expected, because the quad gate turning on presents its
whole capacitance, and the power limit leaves no room for more. test_gain was
closed by the joint changes of section 4.2.

2.14 Tail headroom at ff_hot with a low RF common mode
------------------------------------------------------

With the RF common mode at 1.05 V at ff_hot the tail drain of the core kept
only 9 mV above Vdsat, because the bias current is 1.5 times higher there and
the drain falls with the common mode. The tail was widened from one W 990
device to two (42 mV) and then to three (58 mV), with the input diode and the
bleed copy widened in step so that the currents stay as they were.

2.15 IF buffer gain lost to body effect
---------------------------------------

The followers' bodies on VSS gave them a gain of 0.72 into 200 ohm, the
largest loss of the signal path, and their threshold moved with the IF swing.
Each follower now sits in its own p-well over deep n-well with its body on
its source. The follower gain is 0.79 at tt (bench iffilter), the conversion
gain rose by 0.95 dB at every corner, and the IIP3 at the pins rose by 0.9 dB
at tt and ff_hot and fell by 0.45 dB at ss_cold, where the sinks carry only
0.7 times their current against a larger swing. The well junctions are
carried as capacitance estimates (section 3.8).

2.16 Gain at ff_hot lost to the bleed sources
---------------------------------------------

At L 0.25 the bleed sources' output resistance shunted RL down to about
335 ohm at ff_hot (411 ohm at tt), which cost 3.5 dB of gain there. At L 0.35
and the same width the gain at ff_hot rose by 0.85 dB and the IIP3 fell by
0.7 dB at ss_cold. Because RL carries only the difference of the gm and bleed
currents, its drop, and with it the bleed sources' headroom, moves with the
tail current: with 1.16 mA of bleed the bleed kept 37 mV above Vdsat at
ff_hot with the RF common mode at 1.05 V, as read by a probe still drawn at
L 0.25 (section 3.11). The bleed now carries 1.10 mA (75 fingers), which
raised the gain by 0.1 dB and leaves 117 mV or more at every corner and
window end on the extracted core.

2.17 CF and the sum products
----------------------------

CF (35 fF across the load nodes) shunted the sum products near 2.7 GHz. The
IF buffer's feedback capacitor (section 4.1) loads each load node with its
full 1 pF at those frequencies, so CF was removed, which lowered the droop
at IF 200 MHz by 0.25 dB and test_gain by 0.07 dB at ss_cold.

2.18 LO common mode out of reach at a low supply
------------------------------------------------

At the crossing of ff, 85 C and 1.71 V with the RF common mode at 1.15 V the
gm pair kept only 21 mV above Vdsat. The LO buffer's output stage had a fixed
4.8 mA of tail, which the reference scales to about 7.2 mA there, so the
common-mode loop ran out of range with the outputs at 1.36 V against the
1.42 V it aims for, and the quad pulled the gm drains down to 0.64 V (both
read from that crossing run's deck, rerun with those nets saved). The
fixed part is now 2.4 mA and the loop controls the rest, which gives 54 mV
there with no change at the three corners (phase margin 87.2 to
88.4 degrees). The case is kept as rows headroom_m1_ff_low_supply and
headroom_m2_ff_low_supply.

2.19 Threshold-referenced loop held off by its mirror
----------------------------------------------------

The first cut of the threshold-referenced loop (section 4.6), run as
operating points of the loop alone on its schematic and not kept as a
bench, mirrored its current with pfet_01v8 devices at L 2. Their threshold is near 1 V, so the
mirror diode took 1.27 V of the 1.8 V supply at tt and left the follower
XMV2 in triode with 30 mV across it. The loop then sat at Vgs(XMV1)/R with
XMV1's drain at VDD, a state in which its current moved with the corner as
the resistor alone did. The mirror is now pfet_01v8_lvt, which leaves XMV2
in saturation at 1.71 V and ss_cold.

3. Benches and tools
====================

3.1 Operating point by transient
--------------------------------

ngspice 45 falls back to a transient from uic when Newton, gmin stepping and
source stepping fail, with only a note in the log. Every deck now deselects
that fallback with ``optran 1 1 1 0 10u 0``, so an operating point that Newton
iteration cannot reach stops the run.

3.2 Icarus $isunknown of a concatenation
----------------------------------------

Icarus 13 returns 1 for ``$isunknown({a, b, c})`` whatever the bits are. The
reset testbench counted every sample as unknown. The outputs are now joined
into a vector by a continuous assignment before the test.

3.3 Time-zero race in the reset testbench
-----------------------------------------

A sampler that checked the outputs at time zero ran before the non-blocking
update of the asynchronous reset and counted one unknown. The sampler now
starts at 1 ps, and a process on every output change still catches any
unknown value that appears later.

3.4 Sequencer co-simulation and a second transient
--------------------------------------------------

A second ``tran`` in the same ngspice run leaves the d_cosim instance with no
ports (a warning only, with its outputs frozen), and ``reset`` before it hangs.
The test bench therefore runs the test-mode transient and the 1.0 GHz
conversion transient as two ngspice runs, joined by a short script.

3.5 Test-mode input twice too large
-----------------------------------

The first test deck set the differential DC input to 80 mV, because the
fixture splits its rfdc parameter into half a side, so the plateaus ran at
+-80 mV rather than +-40 mV. The gain figure was unaffected, since it is taken
over the measured pin voltages, but the stimulus was not the one specified.
The deck now sets rfdc to 40 mV and prints the measured step (79.1 mV).

3.6 Noise input source without an AC value
------------------------------------------

ngspice refused the .noise run because the RF source named as its input had
no AC value. The fixture's DC source of the positive side now carries ac 1,
which no other analysis uses.

3.7 Headroom from node voltages
-------------------------------

Once the core is drawn its devices are renumbered, so the headroom and
quad-current probes now read copies of the core devices in the bench, whose
terminals follow the labelled nets through unity VCVS. A first version took
Vds as the difference of the drain and source nets and read 1.4 mV more
headroom for M1 than before, because the kit's model places each device's
drain and source resistance (nrd, nrs) inside it. The benches read the copy's
own vds instead, which equals the core device's to 1e-15 V on the schematic.

3.8 Deep n-well diodes slow every transient
-------------------------------------------

The kit's pw2dn and ps2dn diode models for the followers' wells made every
whole-circuit transient about 2.3 times slower (36 against 15 s of CPU for
the four runs of bench main at tt), through the tiny series resistance of
the model. The wells are carried instead as fixed capacitors from the same
models at their bias: 160 fF from each IF pin to VDD and 190 fF from VDD to
VSS, for p-wells of 32 by 16 um. They were estimates, like the wire loads,
until the IF buffer was drawn; section 8.3 gives what replaced them.

3.9 Per-finger extraction 30 times slower
-----------------------------------------

Magic writes every finger of the drawn core as a device of its own (569
devices), and one transient of bench main took about 2 minutes of CPU
against 4 s on the schematic. tools/merge_fingers.py joins the fingers that
share model, gate, body, length, width and the pair of drain and source nets
into multi-finger devices of at most 990 um (15 devices), and leaves every
extracted capacitor as it is. signoff checks that the joined netlist matches
the schematic and holds Magic's capacitance. At tt the joined netlist gave
+3.591 dB of gain and 129.2 mV of M1 headroom against +3.603 dB and 129.0 mV
for the per-finger one, at about 13 s of CPU a run.

3.10 Core bench biased from a fixed current
-------------------------------------------

The first core bench fed 50 uA into the core's bias input at every corner,
while the reference gives 35 uA at ss_cold and 75 uA at ff_hot. core_iip3
then read 1.4 dB high at ss_cold, above the IIP3 of the core inside the whole
circuit, though the row is meant to bound it. The bench now biases the core
and the IF buffer from the reference itself.

3.11 Probe left at an old size
------------------------------

The bench's probe of the bleed sources kept L 0.25 after the bleed moved to
L 0.35, so main read the bleed headroom of another device. The probe test
(tests/test_probes.py) caught it once the bleed width changed too. Every
bleed headroom figure read before that fix is void; those in section 2.16
and the README come from the corrected probe.

3.12 Flow synthesis hung with a long TMPDIR
-------------------------------------------

With TERM unset and TMPDIR set to an 84-character folder, the flow's
synthesis of the sequencer stopped in its ABC mapping step and was killed by
a 180 s time-out. With TMPDIR=/tmp the same synthesis finished in 7 s of wall
time, so flow/run_flow.py now gives the flow that folder. The script also
ends the flow and fails after 900 s, because a hang would otherwise hold CI
until its own limit.

3.13 Decoder outputs unknown at time zero in the reset test
----------------------------------------------------------

With the gain decoder in the logic block, the reset test counted one
unknown output at time zero. The decoder's outputs are combinational and
settle in the active region of time zero, while the sequencer's reset lands
in its non-blocking region, so the check on a change of the output vector
saw the legs settled and LO_SEL still unknown in the same time step. The
change check now starts after time zero, and the sampler at 1 ps, which
runs after the reset, covers time zero itself. A GAIN left unknown still
gives 1,532 unknown samples.

3.14 A case statement hid an unknown GAIN
-----------------------------------------

The first decoder was a case statement on GAIN with a default branch. With
GAIN unknown, Icarus took the default branch and drove all three legs
closed, so the reset test could not see an undriven pin. The thermometer is
now written as logic equations, which carry the unknown to the legs.

3.15 Second noise run read from the wrong plot
----------------------------------------------

The first per-code noise bench read the gates with one .noise run at two
frequencies (100 MHz and 1.4 GHz). With more than one point ngspice also
writes an integrated-noise plot and makes it the current one, so the
spectrum vectors of that run were not found and every figure after it was
void. The gates are now read by two single-frequency runs, each of which
writes only its spectrum, as the run at the IF pins does. A run of the deck
by hand outside signoff also read code 3 0.9 dB low, because it lacked the
.spiceinit that sets ngbehavior=hsa; only runs under ``signoff sim`` are
quoted.

3.16 Model bench's planted fault over CI's time
-----------------------------------------------

With every row also run at the two crossing corners, the clean-clone CI
run of commit e696f29 took 1282 s, over the project's 20 minutes. signoff
gave each of the five faults of signoff/mixer.toml one core, so the fault
ifbuf_sink_width ran the model bench at its five corners one after another,
about 100 s each. The model bench now runs its transistor references and
the fit runs that need no fitted parameter side by side (six at a time),
which takes a corner from 107 to 44 s with the same figures, checked value
for value at tt. The CI run of commit ea70c2b took 803 s, with the drawn
blocks' configurations and the unit tests run beside the whole circuit's.

4. Rows and aims, and their attempts
====================================

4.1 LO feedthrough at ff_hot
----------------------------

Row lo_feedthrough missed in one sample: -29.08 dBc at ff_hot, sample 8 of
20 (-31.2 dBc at tt). In that sample M1's threshold is 2.59 mV above M2's, a
3.4 sigma draw for W L of 100 um2, and Rs adds about 0.8 mV, for an input
offset near 3.2 mV. Removing the gm pair's mismatch gains 11 dB; the quad and
the LO buffer offset move the result by less than 0.3 dB. The plan's model
LO/IF = 2 Vos/vg holds, but the filtering between 100 MHz and 900 MHz is
about 8 dB against the 12 dB of the plan: the follower bootstraps its own gate
capacitance, so the RC at the IF buffer input puts its pole near 1.8 GHz, not
500 MHz. Attempts on sample 8 at ff_hot, on a copy with the same draws:

.. list-table::
   :header-rows: 1

   * - Attempt
     - lo_feedthrough
     - with -1 mV driver offset
     - gain at tt
   * - as drawn
     - -29.08 dBc
     - -27.15 dBc
     - +2.25 dB
   * - 1.15 pF at the follower gates
     - -34.43 dBc
     - -32.50 dBc
     - +0.72 dB
   * - 0.4 pF at the follower gates
     - -30.90 dBc
     - -28.97 dBc
     - +1.93 dB
   * - gm pair W doubled to 400 um
     - -30.47 dBc
     - -28.10 dBc
     - +2.52 dB

No attempt cleared both feedthrough rows with margin while keeping the gain,
and none was taken into the circuit. The LO buffer change of 2.13 then added
devices ahead of the core in the netlist, which re-drew the mismatch of every
later device, and the 20 samples now pass with a worst of -35.5 dBc at ff_hot
(sample 9, after the changes of section 4.2). That pass came from a re-draw
of the mismatch and not from the missing 4 dB of filtering, so the margin was
not shown, and on 60 samples the worst was -31.9 dBc at ff_hot and -29.4 dBc
with -1 mV of driver offset (Design review of the architecture plan,
finding 12).

A MIM at the follower gate could not add that filtering: the follower
bootstraps the gate, and a larger gate capacitor loads the first pole at
100 MHz as much as it filters at 0.9 GHz (finding 17). The fix turns the IF
buffer input into a unity-gain Sallen-Key section. A capacitor CK from each
follower output back to its load node loads the node by only (1 - a) of its
value at the IF, where the gate follows, and by all of it at the LO, where
it does not. The attempts below were made on copies of the project that
held the first trial of sections 2.15 and 2.16 (followers in isolated
p-wells, bleed at L 0.35, and Rg at 50 ohm, which was later dropped for its
IIP3), on the schematic core with its wire estimates, and read with the AC
deck that is now bench iffilter: the rejection is the response at 0.9 GHz against 100 MHz at
ff_hot, where it is least.

.. list-table::
   :header-rows: 1

   * - CK
     - rejection at 0.9 GHz, ff_hot
     - loss at 100 MHz, ss_cold
     - droop at 200 MHz against 100 MHz, ss_cold
   * - none
     - 8.5 dB
     - 0.53 dB
     - 1.32 dB
   * - 0.3 pF
     - 10.1 dB
     - 0.50 dB
     - 1.33 dB
   * - 0.6 pF
     - 12.0 dB
     - 0.48 dB
     - 1.37 dB
   * - 1.0 pF (kept)
     - 15.0 dB
     - 0.46 dB
     - 1.50 dB

With CK of 1.0 pF, on the extracted core, the worst of 60 samples is
-37.7 dBc at ff_hot (sample 10) and -35.0 dBc with +1 mV of driver offset,
which meets the project's aim of -33 dBc with 2 dB to spare, and the worst at
tt and ss_cold is -43.4 and -49.0 dBc. The notch that CK's feed-forward puts near the LO moves with
the corner (bench iffilter gives 20.0 dB at tt and 25.5 dB at ss_cold), so
the design is held at ff_hot, where it lies furthest above 0.9 GHz.

The offset bench (row offset_sigma) splits the input offset at the RF pins
by source on the 60 fixed-seed samples of each corner, with the LO stopped
and the quad held in POS and NEG through the test pins. The mixer is the
first instance with kit devices in both the offset and the feed decks, so a
seed draws the same mismatch in both. The sigma of each share over the 60
samples, on the extracted core, is given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vos
     - gm pair
     - Rs
     - gate network
   * - tt
     - 0.93 mV
     - 0.82 mV
     - 0.28 mV
     - below 1 pV
   * - ss_cold
     - 0.89 mV
     - 0.82 mV
     - 0.22 mV
     - below 1 pV
   * - ff_hot
     - 0.99 mV
     - 0.83 mV
     - 0.37 mV
     - below 1 pV

The gate network adds no offset, because the attenuator carries no DC current
with the pins at the same voltage, and its mismatch only scales the gain.
The largest offset of the 180 samples is 2.66 mV (ff_hot). The sigma meets
the 1.33 mV budget (Wide-Band Down-Conversion Mixer: Architecture,
section 4.4), and the filtering of the IF chain now exceeds the 12 dB that
the budget assumed at every corner, so the feedthrough rows show the margin.

4.2 Test-mode gain at ss_cold
-----------------------------

Row test_gain was +1.62 dB at ss_cold against +1.5 dB (+1.24 dB at tt). The
conversion gain at 1.0 GHz carries the switching loss at LO 0.9 GHz and the
first IF pole, which the plateaus of test mode do not. The first attempts,
each run at all three corners, worked on the LO buffer:

.. list-table::
   :header-rows: 1

   * - Attempt
     - test_gain at ss_cold
     - Result
   * - LO output stage 5.5 mA
     - +1.71 dB
     - first cut
   * - output stage 8.0 mA, loads 87.5 ohm, top 12.5 ohm, pair W 40
     - +1.63 dB
     - kept, power 42.1 mW at tt
   * - as above with the output pair at W 60
     - +1.63 dB
     - no gain, dropped
   * - third stage at 2.2 mA into 360 ohm
     - +1.64 dB
     - no gain, dropped
   * - 60 fF feed-forward from the third stage
     - +1.65 dB
     - worse, dropped
   * - quad at W 100 instead of W 200
     - +1.40 dB
     - not kept, M1 headroom at ff_hot falls to 24 to 33 mV

With near-ideal 80 ps LO ramps into the real quad the difference was still
about +1.45 dB at ss_cold, so the LO buffer alone could not close the row. A
breakdown with the quad held at ss_cold gave 0.90 dB to the first IF pole
(about 1.2 pF on each load node, near 210 MHz at ss_cold), 0.40 dB to the gate
RC at 1.0 GHz, about 0.3 dB to switching and only 0.02 dB to the IF buffer's
RC, whose pole sat near 1.3 GHz. The joint attempts that followed moved
capacitance off the load nodes and brought the two IF poles closer together,
so that the 900 MHz LO is filtered about as much as before while 100 MHz
loses less:

.. list-table::
   :header-rows: 1

   * - Attempt at ss_cold
     - test_gain
     - Result
   * - IF buffer R raised to l 8 alone
     - +1.79 dB
     - worse, the full gate branch still loads the core
   * - bleed PMOS at L 0.25
     - +1.62 dB
     - DC gain 0.6 dB lower
   * - CF 35 fF, IF buffer R l 8
     - +1.65 dB
     - dropped
   * - IF buffer R l 16, gate MIM 4 by 4
     - +1.67 dB
     - dropped
   * - quad W 150 added
     - +1.56 dB
     - M1 headroom 50.8 mV at ff_hot
   * - bleed L 0.25 and IF buffer R l 12 added
     - +1.30 dB
     - LO feedthrough 0.4 dB worse
   * - LO common mode raised to RFCM plus 0.27 V
     - +1.31 dB
     - M1 headroom back to 68.7 mV
   * - IF buffer R l 13.5 (kept)
     - +1.35 dB
     - every row met

The kept version has a quad of W 150, bleed sources of W 592.5 L 0.25, CF of
35 fF, an IF buffer input of 840 ohm with 35 fF MIM capacitors, and the LO
common mode at RFCM plus 0.27 V. test_gain is +1.05, +1.35 and +0.83 dB at tt,
ss_cold and ff_hot. The gain at ff_hot fell from +2.35 to +1.58 dB, because
the shorter bleed devices have a lower output resistance. The static LO swing
at ss_cold is 0.255 V per side, close to the 0.25 V aimed at.

The corners step then removed CF and the followers' body effect (sections
2.15 and 2.17), which cut the IF loss at 100 MHz. On the extracted core
test_gain is +0.86, +1.09 and +0.73 dB at tt, ss_cold and ff_hot, within the
project's aim of 1.2 dB, and +1.31 dB at the slowest crossing (section 4.5).

4.3 Breaking the LO common-mode loop
------------------------------------

A first loop check of the LO buffer showed a false -78 degrees of phase
margin, because the loop was broken at the gate of the controlled tail, which
removed that gate's several picofarads from the error amplifier's output. A
second check broke it at the error amplifier's input with a 7 fF stand-in for
that gate and showed 87 to 89 degrees. The cmloop bench now leaves the loop
closed: it inserts Tian's probe (a series voltage and a shunt current
injection, two AC runs) at the sense gate of a copy of the netlist, with
every load in place, and gives 87.2 to 88.4 degrees at the three corners and
at least 86.2 degrees at the crossings.

4.4 IF band at 200 MHz (project aim)
------------------------------------

The project aims at a gain at IF 50 and 200 MHz within 1 dB of the gain at
100 MHz (LO 1.3 GHz, bench ifband). The aim is met at 50 MHz everywhere and
at 200 MHz at ff_hot (-0.66 dB), and missed at tt (-1.00 dB) and ss_cold
(-1.47 dB), on the extracted core. The load-node pole gives about 1.0 dB of
it at ss_cold by itself: RL in parallel with the bleed sources' output
resistance (about 500 ohm there) against about 1 pF of bleed and quad drains,
wiring and CK's share. The attempts below were run at ss_cold and ff_hot, on
the extracted core unless noted.

.. list-table::
   :header-rows: 1

   * - Attempt
     - droop at 200 MHz, ss_cold
     - gain at 1.4 GHz, ss_cold
     - lo_feedthrough, lo_feedthrough_offset at ff_hot
   * - as kept
     - -1.47 dB
     - +3.45 dB
     - -37.7, -35.0 dBc
   * - 1. gate MIMs of the IF buffer removed
     - -1.27 dB
     - +3.51 dB
     - -36.4, -33.7 dBc
   * - 2. CK 0.8 pF instead of 1.0 pF
     - -1.40 dB
     - +3.44 dB
     - -36.1, -33.4 dBc
   * - 3. RL 445 ohm instead of 500 ohm (schematic core, against -1.32 dB
       and +3.60 dB for the kept circuit on the schematic)
     - -1.16 dB
     - +2.88 dB
     - not run

Each attempt gains less than half of the 0.47 dB missing at ss_cold and
spends either the LO feedthrough margin over the project's -33 dBc aim or
0.7 dB of gain for it, so none was kept. Meeting the aim needs a lower
load-node capacitance at the same RL, which the bleed sources' width sets;
the item stays in signoff/pending with its figure.

4.5 Test-mode gain at the slow hot crossing (project aim)
---------------------------------------------------------

At ss, 85 C and 1.71 V test_gain is +1.31 dB on the extracted core, within
the specification's 1.5 dB and above the project's aim of 1.2 dB at every
crossing. The LO buffer's edges are slowest there, so the switching loss at
LO 0.9 GHz that the conversion gain carries and test mode does not is
largest, and the gate RC at 1.0 GHz adds to it. The attempts below were run
at that crossing on copies of the project. The first two ran on the core's
schematic, which gives +1.20 dB against the extracted core's +1.31 dB, and
the last two on the extracted core.

.. list-table::
   :header-rows: 1

   * - Attempt
     - test_gain
     - IIP3 at the crossing
     - power at the crossing
   * - as kept (schematic core)
     - +1.20 dB
     - +8.85 dBm
     - 34.0 mW
   * - 1. Rg 75 ohm instead of 100 ohm (schematic core)
     - +1.07 dB
     - +8.38 dBm
     - 34.0 mW
   * - 2. LO output stage with 3.2 mA fixed instead of 2.4 mA
     - +1.31 dB
     - +8.82 dBm
     - 34.0 mW
   * - 3. LO third stage loads of 400 ohm instead of 500 ohm
     - +1.32 dB
     - +8.88 dBm
     - 33.9 mW

Only the first reaches the aim, by 0.13 dB against the 0.11 dB missing, and
it costs about 0.5 dB of IIP3, which at ss_cold would leave the main figure
of the specification near +6.5 dBm against its +5 dBm limit. It was not
kept: the IIP3 margin ranks above a project aim on a row that is met. The
case is kept as row test_gain_ss_hot, and the aim stays in signoff/pending.

4.6 Input IP3 of +10 dBm (stretch row)
-------------------------------------

The stretch row iip3_stretch asks for +10 dBm at every corner. The ip3 bench
now prints, beside the IIP3 at the pins and at the load nodes, the IIP3 of
the gm pair's differential current at the RF (iip3_gm_dbm) and of the quad's
output current at the IF (iip3_quad_dbm), both from the probe copies of the
quad devices. Taking the stages as a cascade (1/P adds), the difference
between two neighbouring figures gives the input-referred IP3 of the stage
between them. The quad's share is too small to separate, because its output
products partly cancel those of the gm pair. The figures below are from
``signoff sim signoff/mixer.toml ip3`` on the extracted core at the RF
common mode of 1.10 V.

.. list-table::
   :header-rows: 1

   * - Circuit and corner
     - gm current
     - quad current
     - load nodes
     - pins
     - load alone
     - IF buffer alone
   * - as built, tt
     - +11.60 dBm
     - +11.59 dBm
     - +10.03 dBm
     - +9.19 dBm
     - +15.2 dBm
     - +16.8 dBm
   * - as built, ss_cold
     - +9.85 dBm
     - +9.58 dBm
     - +8.12 dBm
     - +6.98 dBm
     - +13.6 dBm
     - +13.3 dBm
   * - as built, ff_hot
     - +11.66 dBm
     - +12.70 dBm
     - +10.87 dBm
     - +10.43 dBm
     - +15.5 dBm
     - +20.6 dBm
   * - kept, ss_cold
     - +11.13 dBm
     - +11.07 dBm
     - +9.75 dBm
     - +8.64 dBm
     - +15.6 dBm
     - +15.1 dBm

At ss_cold the gm pair's own current was the first limit, at +9.85 dBm,
below the stretch row before any other stage. The load, where the bleed
sources lose Vds at the IF peaks, and the IF buffer then took about 1.5 and
1.1 dB. The quad pair current dipped to 0.07 mA in the two-tone run. All of
this follows the bias, which the beta multiplier sets to about 0.7 of tt at
ss_cold.

The attempts were made on copies of the project, each with the extracted
core and the other blocks on their schematics, and each judged at the three
corners with the RF common mode at 1.05, 1.10 and 1.15 V.

.. list-table::
   :header-rows: 1

   * - Attempt
     - IIP3 tt, ss_cold, ff_hot
     - worst over the RF CM window
     - power at tt
   * - as built
     - +9.19, +6.98, +10.43 dBm
     - +6.87 dBm (ss_cold, 1.05 V)
     - 41.6 mW
   * - 1. core tail, bleed and IF buffer sinks from a threshold-referenced
       loop in bias_ref, the LO buffer still from the beta multiplier
     - +9.19, +8.59, +8.86 dBm
     - +8.41 dBm (ff_hot, 1.05 V)
     - 41.7 mW
   * - 2. as 1, with the core's bias current 15% higher (57.5 uA)
     - +9.46, +8.60, +9.59 dBm
     - +8.30 dBm (ss_cold, 1.15 V)
     - 42.6 mW
   * - 3. as 2, with the IF buffer's bias current 10% higher (55 uA)
     - +9.67, +8.82, +9.75 dBm
     - +8.48 dBm (ss_cold, 1.15 V)
     - 44.1 mW

The threshold-referenced loop makes its current from Vgs of a wide
nfet_01v8 across a res_high_po resistor. The threshold rises at ss and at
cold as the resistor does. Bench startup, which prints each output's working
current, gives the core 51.7, 53.7 and 55.9 uA at ss_cold, tt and ff_hot
(0.96 and 1.04 of tt) in the kept circuit, against 35.4, 49.8 and 75.2 uA
(0.71 and 1.51) from the beta multiplier to the LO buffer. The loop's
current follows 1/R, so at the crossings with the passives against the
process it moves from 0.75 to 1.32 of tt (section 5). Attempt 1 lifted ss_cold by 1.6 dB and freed headroom at
ff_hot (M7 from 56 to 139 mV, M1 and M2 at the fast low-supply crossing from
54 to 80 mV), where IIP3 fell by the same amount because the current there
fell to tt. Attempt 2 spent that headroom on 15% more core current, which
helped tt and ff_hot but added nothing at ss_cold, where the gm current's
IIP3 stayed at +11.0 dBm and the load and IF buffer each still took about
1.2 dB. Attempt 3 shows the IF buffer lever: 0.2 dB for 1.5 mW, past the
power limit at tt.

Attempt 2 is kept with half of its extra core current, 7.5%, because with
15% the tail M7 missed its headroom at one crossing of section 5. The kept
circuit, in the run of ``make test`` with the quad's dummies drawn, gives
+9.37, +8.64 and +9.31 dBm at tt, ss_cold and ff_hot. Against the release
before it, on the extracted core, the worst gain moved from +3.45 to
+2.97 dB (now at ff_hot), the worst LO feedthrough from -37.7 to -38.9 dBc,
test_gain from +1.09 to +1.00 dB and test_gain_ss_hot from +1.31 to
+1.34 dB, the gain at IF 200 MHz at ss_cold from -1.47 to -1.22 dB, M7's
worst headroom from 56 to 92 mV, and the power at tt from 41.6 to 42.2 mW.
No binding row gave up more than a third of its margin. The bleed sources
keep 80 mV above Vdsat at ff_hot and 1.05 V, against 125 mV before, since
the load current no longer rises there. Reaching +10 dBm at ss_cold would
need the gm pair near +12.5 dBm and the load and IF buffer near +17 dBm
each, which the current lever does not reach within the power limit at tt,
so iip3_stretch stays in signoff/pending with +8.64 dBm.
The current lever was then closed, and section 4.7 spends the gain margin
instead.

4.7 Input IP3 from the gain margin
----------------------------------

With the bias lever spent, the release before this one read +9.11, +8.31
and +8.71 dBm at tt, ss_cold and ff_hot (worst over the RF common-mode
window), while its gain at 1.4 GHz stood +3.17 dB above the limit at
ff_hot and +2.41 dB at its worst crossing (ss, 1.71 V, 85 C, passives
high). A lower Rsh attenuates the gate and raises every stage's IIP3 by the
attenuation, at the cost of the same gain and a little noise, because its
own noise enters at the gate. More Rs raises the gm pair's IIP3 faster than
it lowers the gain, but takes M7's headroom, whose least figure is 58.5 mV
at ss, 1.89 V, -20 C with the passives low and RF CM 1.05 V, where each ohm
of Rs costs about 2.4 mV.

The trade was bounded by floors, each held at the worst corner and at the
crossings: gain at 1.4 GHz of at least +1.0 dB at every corner and +0.5 dB
at every crossing, over the RF common-mode window; the NF estimate of row
nf_ssb at most 18.5 dB; LO feedthrough at most -35 dBc over 60 samples,
with and without the 1 mV offset; the test-mode difference no worse than
before; the power at tt no more than 42.6 mW; and the headroom, IF band and
model rows met.

Each attempt below changed the schematic and the layout script together, and
was run with ``signoff sim signoff/mixer.toml`` benches ip3, band, main,
noise, test and power at the three corners (ip3 and main at RF CM 1.05 and
1.15 V, main also at 1.10 V), on the extracted core with the other blocks on
their schematics. The crossings came from the same benches run on
signoff/crossings/mixer_crossings.toml at ff, 1.71 V, 85 C with the passives
high (IIP3 and gain) and at ss, 1.89 V, -20 C with the passives low (M7),
and from bench main at ss_cold at 85 C (gain). Attempts 1 to 3 kept the
bank's legs as they were, so only their code 0 figures count.

.. list-table::
   :header-rows: 1

   * - Attempt
     - IIP3 tt, ss_cold, ff_hot (worst over the window)
     - IIP3 at ff, 1.71 V, 85 C, R high
     - gain at 1.4 GHz tt, ss_cold, ff_hot
     - worst crossing gain
     - M7 least headroom
     - NF estimate (nf_ssb), worst
     - test-mode difference, ss_cold and ss at 85 C
   * - as released (Rsh 800 ohm a side, Rs 50 ohm)
     - +9.11, +8.31, +8.71 dBm
     - +7.58 dBm
     - +3.95, +4.47, +3.17 dB
     - +2.41 dB
     - 58.5 mV
     - 15.6 dB
     - +1.05, +1.39 dB
   * - 1. Rsh 267 ohm a side (a third), one res_high_po 5.73 um wide
     - +10.45, +9.64, +10.18 dBm
     - +8.88 dBm
     - +2.72, +3.26, +1.92 dB
     - +1.24 dB
     - 58.5 mV
     - 17.4 dB
     - +0.95, +1.28 dB
   * - 2. Rsh 200 ohm a side
     - +11.05, +10.24, +10.82 dBm
     - +9.47 dBm
     - +2.15, +2.71, +1.35 dB
     - +0.69 dB
     - 58.4 mV
     - 18.2 dB
     - +0.92, +1.23 dB
   * - 3. as 2, with Rs 52 ohm (+2 ohm)
     - +11.24, +10.45, +10.97 dBm
     - +9.65 dBm
     - +1.97, +2.51, +1.18 dB
     - +0.52 dB
     - 54.9 mV
     - 18.4 dB
     - +0.91, +1.22 dB
   * - 4. as 2, with Rs 51 ohm and the legs refitted
     - +11.18, +10.38, +10.93 dBm
     - +9.60 dBm
     - +2.04, +2.58, +1.24 dB
     - +0.57 dB
     - 56.7 mV
     - 18.3 dB (18.9 dB at ss, 1.71 V, 85 C)
     - +0.93, +1.24 dB
   * - 5. Rsh 250 ohm a side, Rs 53 ohm, legs refitted (kept)
     - +10.88, +10.11, +10.56 dBm
     - +9.31 dBm
     - +2.30, +2.83, +1.53 dB
     - +0.84 dB
     - 53.2 mV
     - 17.8 dB (18.4 dB at ss, 1.71 V, 85 C)
     - +0.94, +1.26 dB

Each dB of attenuation bought about 1.0 dB of IIP3 at ss_cold for 1.3 dB of
noise estimate, and each ohm of Rs about 0.1 dB of IIP3 for 0.07 dB of noise
and 1.8 mV of M7's headroom, so Rs is the better lever while the headroom
lasts. Attempt 4 met every floor at the corners and at the crossings of
``make crossings`` (gain +0.57 dB at ss, 1.71 V, 85 C with the passives
high). Its release run, with the two crossing corners of signoff/mixer.toml,
then printed row nf_ssb at 18.86 dB at ff, 1.71 V, 85 C with the passives
high, and bench noise run at all sixteen crossings read up to 18.93 dB at
ss, 1.71 V, 85 C, above the floor of 18.5 dB, which ``make crossings`` had
not run. Attempt 5 gives back 0.5 dB of attenuation and spends 2 ohm more of
Rs, which holds the noise estimate at 18.43 dB at that crossing, leaves M7
53.2 mV at its crossing and keeps +10 dBm at the three corners at both ends
of the window, with 0.11 dB in hand at ss_cold (RF CM 1.15 V), not the
0.3 dB that the noise floor does not allow. iip3_stretch therefore left
signoff/pending. The crossings read lower, down to +9.31 dBm at ff, 1.71 V,
85 C with the passives high, which is kept as row
iip3_ff_rc_high_low_supply with the specification's limit of +5 dBm and
listed in signoff/pending as a project aim (section 5). ``make crossings``
now runs bench noise too.

Lower Rsh also lowers the gate node's resistance, so the gate pole moves up:
flatness improved from -1.17 to -1.00 dB at ss_cold and the test-mode
difference at the slow hot crossing from +1.39 to +1.26 dB. The noise
estimate of row nf_ssb, read at the IF, rose from 15.6 to 17.8 dB at
ss_cold, and the same estimate read with the gate network at 1.4 GHz (row
nf_codes, code 0) from 16.8 to 18.6 dB, both under the stretch row's 20 dB.
The power at tt is unchanged at 42.6 mW. The input resistance at DC falls
from 1.75 kohm to about 0.65 kohm differential (2 (Rg + Rsh)), which the
20 ohm driving stage drives (datasheet, pin table).

5. Crossings of the specification's ranges
==========================================

Each block's shortest benches were run once, outside CI, at every
combination of ss and ff with 1.71 and 1.89 V and -20 and 85 C, first with
the passives following the process (high with ss and low with ff) and then
with them against it (low with ss and high with ff), by ``make crossings``.
It runs ``signoff sim`` on signoff/crossings/mixer_crossings.toml (benches
main, band, ip3, test, startup, cmloop, codes and bankloop) and on
signoff/crossings/mixer_core_crossings.toml (bench core, whose passives
against the process are run at the two corners ss_rc_low and ff_rc_high
only), and tools/crossings_table.py printed the table below from their
values.csv. The core and the LO and IF buffers are extracted in every run,
and the reference and bank_bias are schematic. Each cell is the worst value of the row at that crossing, over
the RF common-mode window where the row has one. The core bench takes its
LO drive figures from the supply, so at a crossing it uses those of the
corner with that supply.

Before the LO buffer change of section 2.18, headroom_m1 and headroom_m2 were
21 and 20 mV at ff, 1.71 V, 85 C with the RF common mode at 1.15 V. That case
and the slow hot case of section 4.5 are kept as rows of
signoff/mixer.toml. With 15% more core current (section 4.6, attempt 2),
headroom_m7 fell to 47.8 mV at ss, 1.71 V, -20 C with the passives low and
the RF common mode at 1.05 V, because the threshold-referenced loop's
current rises as its resistor falls (70.0 uA into the core there with 7.5%,
bench startup). The core's bias is therefore 7.5%
above the loop's current, not 15%, which gives 61.7 mV there with the
attenuator bank in place and changes the worst IIP3 by less than 0.1 dB. The
bank's replica loop first left its output stage's range at ss, 85 C with the
passives low (section 7.5), which was fixed.

The table below is from ``make crossings`` with the LO and IF buffers
drawn (section 8), on the release with Rsh at 250 ohm a side (section 4.7),
and it runs bench noise too. No row of the specification or of the project
misses at any crossing. The gain at 1.4 GHz is least at ss, 1.71 V, 85 C
with the passives high (+0.79 dB at RF CM 1.15 V), the noise estimate of
row nf_ssb is highest there (18.45 dB), M7's headroom is least at ss,
1.89 V, -20 C with the passives low (53.0 mV at 1.05 V), the headroom of M1
and M2 at ff, 1.71 V, 85 C with the passives low (78.1 mV), and the
test-mode difference is worst at ss, 1.71 V, 85 C with the passives high
(+1.30 dB). The steps stay within 0.37 dB of -3k dB and the replica loop
keeps 68.8 degrees of margin. The input IP3 over the window falls below the
stretch row's +10 dBm at six crossings: +9.28 dBm at ff, 1.71 V, 85 C with
the passives high, +9.60 dBm at ff, 1.71 V, -20 C and +9.62 dBm at ff,
1.89 V, 85 C (both passives high), +9.70 dBm at ss, 1.71 V, 85 C with the
passives high, +9.94 dBm at ss, 1.89 V, 85 C with the passives low and
+9.96 dBm at ff, 1.89 V, -20 C with the passives high. Before the buffers
were drawn there were four, least +9.31 dBm; the drawn LO buffer's slower
edges took up to 0.3 dB from the IIP3 at the corners (section 8.6). They are
listed in signoff/pending as a project aim. The IIP3 crossing at ff, 1.71 V,
85 C with the passives high and the headroom crossing at ss, 1.89 V, -20 C
with the passives low are kept as rows of signoff/mixer.toml, each on a
corner of its own where every row of the specification also runs.
Rows that share a bench figure (headroom_m1 and headroom_m1_ff_low_supply,
for example) print the same values here, since the table gives each row's
figure at every crossing whatever corners the row names, and a row with no
limit (nf_codes, over codes 0 to 3) gives its range.

The passive corners were first run without the sweep of supply and
temperature. The rows that set their own supply or temperature then stood
at places of their own, which the table script reads as a run that failed,
so that run now takes the same sweep as the first.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, 1.71 V, -20 C, R high, C high
     - ss, 1.89 V, -20 C, R high, C high
     - ss, 1.71 V, 85 C, R high, C high
     - ss, 1.89 V, 85 C, R high, C high
     - ff, 1.71 V, -20 C, R low, C low
     - ff, 1.89 V, -20 C, R low, C low
     - ff, 1.71 V, 85 C, R low, C low
     - ff, 1.89 V, 85 C, R low, C low
     - ss, 1.71 V, -20 C, R low, C low
     - ss, 1.89 V, -20 C, R low, C low
     - ss, 1.71 V, 85 C, R low, C low
     - ss, 1.89 V, 85 C, R low, C low
     - ff, 1.71 V, -20 C, R high, C high
     - ff, 1.89 V, -20 C, R high, C high
     - ff, 1.71 V, 85 C, R high, C high
     - ff, 1.89 V, 85 C, R high, C high
   * - iip3
     - at least 5
     - 10.19
     - 10.53
     - 10.03
     - 10.44
     - 10.93
     - 11.3
     - 10.52
     - 10.82
     - 11.21
     - 11.6
     - 10.69
     - 10.91
     - 9.721
     - 10.06
     - 9.592
     - 9.8
   * - gain
     - at least 0
     - 2.788
     - 2.969
     - 0.9132
     - 1.195
     - 3.019
     - 3.182
     - 1.246
     - 1.496
     - 2.891
     - 3.08
     - 1.097
     - 1.393
     - 2.863
     - 3.023
     - 0.9726
     - 1.219
   * - flatness
     - -3 to 3
     - -1.032
     - -0.953
     - -1.285
     - -1.135
     - -0.7111
     - -0.6469
     - -0.9268
     - -0.8162
     - -0.7499
     - -0.6773
     - -0.9784
     - -0.843
     - -0.9954
     - -0.9264
     - -1.251
     - -1.124
   * - test_gain
     - -1.5 to 1.5
     - 0.9727
     - 0.8856
     - 1.3
     - 1.181
     - 0.6178
     - 0.5512
     - 0.8142
     - 0.7261
     - 0.6494
     - 0.5749
     - 0.8529
     - 0.7481
     - 0.9374
     - 0.8578
     - 1.266
     - 1.16
   * - main_typical
     - at least 0
     - 2.788
     - 2.969
     - 0.9132
     - 1.195
     - 3.019
     - 3.182
     - 1.246
     - 1.496
     - 2.891
     - 3.08
     - 1.097
     - 1.393
     - 2.863
     - 3.023
     - 0.9726
     - 1.219
   * - main_corners
     - at least 0
     - 2.788
     - 2.969
     - 0.9132
     - 1.195
     - 3.019
     - 3.182
     - 1.246
     - 1.496
     - 2.891
     - 3.08
     - 1.097
     - 1.393
     - 2.863
     - 3.023
     - 0.9726
     - 1.219
   * - startup
     - at most 5
     - 0.6864
     - 0.4893
     - 0.4266
     - 0.3225
     - 0.5184
     - 0.3786
     - 0.3331
     - 0.2765
     - 0.6498
     - 0.436
     - 0.3925
     - 0.3119
     - 0.5535
     - 0.4133
     - 0.3524
     - 0.3001
   * - lo_cm_stability
     - at least 60
     - 86.64
     - 85.14
     - 87.88
     - 86.46
     - 86.56
     - 85.08
     - 88.71
     - 87.58
     - 87.58
     - 86.39
     - 90.69
     - 91.52
     - 85.76
     - 84.09
     - 87.02
     - 85.33
   * - iip3_stretch (stretch)
     - at least 10
     - 10.19
     - 10.53
     - 10.03
     - 10.44
     - 10.93
     - 11.3
     - 10.52
     - 10.82
     - 11.21
     - 11.6
     - 10.69
     - 10.91
     - 9.721 (missed)
     - 10.06
     - 9.592 (missed)
     - 9.8 (missed)
   * - nf_ssb (stretch)
     - at most 20
     - 17.81
     - 17.82
     - 18.45
     - 18.42
     - 17.08
     - 17.08
     - 17.78
     - 17.73
     - 17.16
     - 17.15
     - 17.87
     - 17.81
     - 17.75
     - 17.76
     - 18.37
     - 18.35
   * - rfcm_window_gain
     - at least 0
     - 2.719
     - 2.884
     - 0.794
     - 1.135
     - 2.952
     - 3.111
     - 1.127
     - 1.44
     - 2.817
     - 2.98
     - 0.9513
     - 1.318
     - 2.801
     - 2.952
     - 0.8732
     - 1.163
   * - rfcm_window_iip3
     - at least 5
     - 10.13
     - 10.38
     - 9.704
     - 10.21
     - 10.7
     - 11.08
     - 10.18
     - 10.45
     - 11.04
     - 11.23
     - 10.13
     - 9.935
     - 9.596
     - 9.957
     - 9.275
     - 9.618
   * - headroom_m1
     - at least 50
     - 122.1
     - 131.6
     - 91.09
     - 122.6
     - 110.4
     - 113.8
     - 78.11
     - 93.6
     - 114.9
     - 118
     - 81.2
     - 103.5
     - 117.5
     - 123.7
     - 88.31
     - 109.6
   * - headroom_m2
     - at least 50
     - 121.2
     - 130.1
     - 91.68
     - 121.7
     - 110
     - 112.5
     - 78.22
     - 93.62
     - 115.1
     - 118.2
     - 80.33
     - 105.5
     - 116.4
     - 123.1
     - 87.77
     - 108.3
   * - headroom_m7
     - at least 50
     - 87.3
     - 84.03
     - 106.8
     - 104.3
     - 105.6
     - 102.2
     - 122.2
     - 119.3
     - 56.25
     - 52.97
     - 67.01
     - 64.68
     - 137
     - 133.6
     - 161.3
     - 158.4
   * - headroom_m1_ff_low_supply
     - at least 50
     - 122.1
     - 131.6
     - 91.09
     - 122.6
     - 110.4
     - 113.8
     - 78.11
     - 93.6
     - 114.9
     - 118
     - 81.2
     - 103.5
     - 117.5
     - 123.7
     - 88.31
     - 109.6
   * - headroom_m2_ff_low_supply
     - at least 50
     - 121.2
     - 130.1
     - 91.68
     - 121.7
     - 110
     - 112.5
     - 78.22
     - 93.62
     - 115.1
     - 118.2
     - 80.33
     - 105.5
     - 116.4
     - 123.1
     - 87.77
     - 108.3
   * - test_gain_ss_hot
     - -1.5 to 1.5
     - 0.9727
     - 0.8856
     - 1.3
     - 1.181
     - 0.6178
     - 0.5512
     - 0.8142
     - 0.7261
     - 0.6494
     - 0.5749
     - 0.8529
     - 0.7481
     - 0.9374
     - 0.8578
     - 1.266
     - 1.16
   * - iip3_ff_rc_high_low_supply
     - at least 5
     - 10.13
     - 10.38
     - 9.704
     - 10.21
     - 10.7
     - 11.08
     - 10.18
     - 10.45
     - 11.04
     - 11.23
     - 10.13
     - 9.935
     - 9.596
     - 9.957
     - 9.275
     - 9.618
   * - headroom_m7_ss_rc_low_high_supply
     - at least 50
     - 87.3
     - 84.03
     - 106.8
     - 104.3
     - 105.6
     - 102.2
     - 122.2
     - 119.3
     - 56.25
     - 52.97
     - 67.01
     - 64.68
     - 137
     - 133.6
     - 161.3
     - 158.4
   * - step_code1
     - -3.5 to -2.5
     - -3.111
     - -3.117
     - -2.954
     - -2.962
     - -2.94
     - -2.943
     - -2.852
     - -2.854
     - -2.953
     - -2.958
     - -2.861
     - -2.86
     - -3.076
     - -3.08
     - -2.924
     - -2.933
   * - step_code2
     - -6.5 to -5.5
     - -6.196
     - -6.21
     - -5.913
     - -5.928
     - -5.899
     - -5.906
     - -5.728
     - -5.735
     - -5.925
     - -5.935
     - -5.748
     - -5.753
     - -6.131
     - -6.143
     - -5.854
     - -5.869
   * - step_code3
     - -9.5 to -8.5
     - -9.276
     - -9.297
     - -8.89
     - -8.911
     - -8.881
     - -8.893
     - -8.636
     - -8.647
     - -8.919
     - -8.935
     - -8.67
     - -8.68
     - -9.188
     - -9.207
     - -8.803
     - -8.823
   * - bank_loop_stability
     - at least 60
     - 73.33
     - 72.58
     - 80.91
     - 80.47
     - 73.93
     - 73.17
     - 81.12
     - 80.67
     - 77.56
     - 76.75
     - 85.69
     - 83.49
     - 69.61
     - 68.8
     - 78.03
     - 77.57
   * - nf_codes (stretch)
     - no limit
     - 18.61 to 29.11
     - 18.6 to 29.14
     - 19.38 to 29.48
     - 19.33 to 29.46
     - 17.68 to 28.21
     - 17.66 to 28.22
     - 18.48 to 28.76
     - 18.42 to 28.71
     - 17.75 to 28.35
     - 17.73 to 28.35
     - 18.57 to 28.9
     - 18.49 to 28.85
     - 18.55 to 28.93
     - 18.55 to 28.97
     - 19.32 to 29.31
     - 19.28 to 29.29
   * - poly_thermal_noise
     - 0.99 to 1.01
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - test_gain_gain3
     - -1.5 to 1.5
     - 0.9727
     - 0.8856
     - 1.3
     - 1.181
     - 0.6178
     - 0.5512
     - 0.8142
     - 0.7261
     - 0.6494
     - 0.5749
     - 0.8529
     - 0.7481
     - 0.9374
     - 0.8578
     - 1.266
     - 1.16
   * - core_iip3
     - at least 5
     - 11.46
     - 10.16
     - 11.23
     - 8.799
     - 11.3
     - 11.59
     - 11.02
     - 10.49
     - 11.64
     -
     -
     -
     -
     -
     -
     - 9.164

6. Behavioural model
====================

6.1 Structure and fit
---------------------

model/mixer.va carries the whole circuit between its RF, LO and IF pins as
differential quantities: the input resistance, the gate attenuator, one RF
pole, the transconductor with a cubic term, the LO buffer as a limiting
stage, the quad as a tanh of the LO buffer's output, the load with a
current limit, the load node and the IF buffer's input filter as one coupled
RC ladder with the Sallen-Key capacitor CK, and the IF buffer as a follower
with a cubic term, an output conductance and the current limit of its
sinks. The bench model (tools/model_bench.py) fits every parameter at the
corner at which it runs, from the block runs in the table below, and then
compares the model with the whole circuit. No parameter is typed in from an
earlier run. R2 keeps the design value of the IF buffer's resistor, because
the split between R2 and the gate node's capacitance shows at neither the
load node nor the IF pins.

.. list-table::
   :header-rows: 1
   :widths: 26 40 34

   * - Parameters
     - Run (deck)
     - Fit
   * - rin, att, gm1
     - core with the LO held and the load nodes held at their level, DC sweep
       of the RF input (model_core_held.sp)
     - slopes at zero
   * - frf
     - the same core, AC from the RF pins
     - one pole to the fall of the transconductance from 1.0 to 1.8 GHz
   * - lo_gain, lo_amp
     - whole circuit with the RF quiet, 0 dBm LO at 1.3 GHz (model_lo.sp)
     - slope at the quad-gate crossings, and the quad-gate peak
   * - vsw
     - core with the load nodes held, DC sweep of the quad gates at 50 mV of
       RF imbalance
     - least squares of a tanh over the sweep
   * - a1, go, a3, isink, vcm
     - two IF buffers into 200 and 400 ohm, DC sweep of the input
       (model_ifbuf_dc.sp)
     - a1 and go from the two small-signal gains, a3 and isink from both
       curves
   * - g1, c1, c2, ck
     - core and IF buffer, LO held, one AC run from 10 MHz to 3 GHz
       (model_core_ac.sp)
     - Levenberg-Marquardt on the load node and the IF pins together, up to
       400 MHz
   * - gm3, ilim
     - the transistors' two-tone runs (deck ip3.sp) at -15 and -10 dBm,
       IIP3 at the load nodes
     - bisection of the model's own load-node IIP3, two rounds

The fit at each corner, from ``signoff sim signoff/mixer.toml model --corner
tt,ss_cold,ff_hot`` (extracted core), is given in the datasheet, section 9.
The ladder matches the AC run within 0.5% rms up to 400 MHz at every corner,
and its CK comes out at 1.0 to 1.3 pF per side against the 1.0 pF drawn,
because the follower's gate-source capacitance feeds the output back as CK
does.

6.2 Cubic from a DC sweep read the core's IIP3 3 dB high
--------------------------------------------------------

With gm3 fitted to the DC sweep of the transconductor over the gate span of
two -15 dBm tones, the model's IIP3 at the load nodes was +13.1 dBm at tt
against +10.0 dBm on the transistors, and its IIP3 at the pins +11.5 against
+9.2 dBm. The DC sweep holds the quad and the load nodes still, so it misses
what the switching quad and the moving drain voltages add at 1.4 GHz. The
cubic is now fitted to the load-node IIP3 of the transistors' two-tone run
at -15 dBm, which gives 2.1 times the DC value at tt (3.9 against
1.8 mA/V3). The DC value is still printed as gm3_dc_ma_per_v3.

6.3 A tanh load limit gave a flat IIP3 against level
----------------------------------------------------

The first load limit was ilim tanh(i / ilim). Fitted to the load-node IIP3
at -10 dBm, it gave +8.97 dBm at -15 dBm against +10.03 dBm on the
transistors at tt, because a tanh adds a cubic term at every level and so
moves the IIP3 at -15 dBm as much as at -10 dBm. The transistors' core
IIP3 falls by 0.9 dB from -15 to -10 dBm at tt (finding 21 of the design
review), which is the bleed sources leaving saturation at the IF peaks, a
knee. The limit is now i / (1 + (i / ilim)^4)^(1/4), which adds no cubic
term at small signals, and gm3 and ilim are fitted together (section 6.1).
The model's core IIP3 then lies within 0.13 dB of the transistors' at both
levels at every corner.

6.4 RF sweep recorded at one LO
-------------------------------

The first RF sweep wrote gains near -270 dB from 1.05 GHz up, each marked
ok. The sweep set flo on the first .param line of the deck, and the deck's
second .param line set flo again to 1.3 GHz, so the IF was never at the bin
that was read. The deck builder now sets a value on whichever .param line
holds it, and fails on a name or line that the deck does not hold.

6.5 Numerical floor of the IP3 sweep
------------------------------------

At -30 dBm the third-order products lie 80 dB under the IF tones. With the
bench's settings (reltol 1e-6, 5 ps steps, a Fourier grid of 4096) the
model's IIP3 at -30 dBm scattered by 0.5 dB between settings. With reltol
1e-9, 1 ps steps and a grid of 16384 it settles within 0.02 dB, and moves
the IIP3 at -15 dBm by 0.005 dB. The sweep uses those settings, and the
bench, which compares at -15 and -10 dBm only, keeps its own.

6.6 Tolerances of the model rows
--------------------------------

Row model_gain holds the model's conversion gain at 1.4 GHz within the
specification's 1 dB of the transistors'. The project adds four rows on the
same runs. The IIP3 rows (model_iip3_m15 and model_iip3_m10) allow 1 dB.
The IP3 sweep is recorded to show where the 3:1 slope bends and by how much,
and the IIP3 row of the specification had 2.0 dB of margin at ss_cold
(+6.98 against +5 dBm) when the tolerance was set, so a model within 1 dB puts every recorded point on
the same side of the limit as the transistors where the margin is more than
1 dB. The IF-band rows (model_if50 and model_if200) allow 0.3 dB, a third of
the project's aim of 1 dB for the gain at IF 200 MHz against 100 MHz, so
that the recorded IF band can tell a 1 dB droop from the aim. Row model_iip3
holds the model's own IIP3 at -15 dBm to the specification's +5 dBm, so
that the model that carries the sweeps shows the linearity that is
specified. The figures of the last run are in the datasheet, section 9.

6.7 Planted fault on the model
------------------------------

tests/faults/ifbuf_sink_width.patch types the IF buffer's sinks with
W=43 in place of W=430. In the fault run of ``signoff run
signoff/mixer.toml`` the fit read a sink limit of 0.5 mA at tt and ss_cold
and 0.7 mA at ff_hot (5.35, 3.30 and 8.00 mA without the fault in that release, and 5.30, 4.65
and 5.85 mA in the model bench of the release with Rsh at 250 ohm; the fit's
grid stops at 0.5 mA), and the model's IIP3 at -15 dBm fell to -3.9 dBm at
tt, -3.1 dBm at ss_cold and -2.3 dBm at ff_hot, so row model_iip3 failed at
every corner. In the same run the agreement rows held except at ss_cold,
where the model's IIP3 read 2.5 dB above the transistors' and its droop at
IF 200 MHz 0.53 dB below, because the model's sinks limit symmetrically and
the starved followers do not.

6.8 Ladder fitted in closed form
--------------------------------

The first ladder fit solved the load-node equation by linear least squares
for each value of c2 on a grid. The load-node response alone trades c1, c2
and ck against each other, so c2 ran to the end of its grid (1 pF), and the
model's gain at IF 200 MHz fell 1.35 dB below 100 MHz where the AC run fell
0.92 dB at tt. The fit now adjusts g1, c1, c2 and ck together on the load
node and the IF pins (Levenberg-Marquardt on their logarithms), which
matches the AC run within 0.4% rms up to 400 MHz at tt.

6.9 Fits that a known answer caught
-----------------------------------

The unit tests of tools/model_fit.py feed each fit a signal made from known
parameters, and three fits missed them. The LO stage took the quad-gate peak
as lo_amp, but lo_amp tanh(lo_gain v / lo_amp) peaks below lo_amp, so lo_amp
read 4% low; it is now solved so that the model's peak equals the measured
one. The quad's vsw came from the slope at zero against the swing at the end
of the sweep, which read 5% high where the tanh is not yet flat; it is now a
least-squares fit of the tanh over the whole sweep. The follower's cubic
term and its sink limit traded against each other on the 200 ohm curve
alone, which put isink 17% high; both loads now enter the fit, because they
reach the limit at different output levels. The new fits of vsw and lo_amp
moved the model's gain at 1.4 GHz from +0.19 to +0.29 dB above the
transistors' at tt.

7. Attenuator bank
==================

The bank as built has three legs between the gates. Each leg is a stacked
MIM (a MIM2 on a MIM1) on each gate that AC-couples an NMOS switch, whose two terminals a 50k hold
keeps at VSS, and the switch gates swing between VSS and a level VON that
bank_bias sets. A replica loop in bank_bias holds one switch finger at the
resistance of a res_high_po copy, so a leg's resistance follows Rg over the
corners. Rg is 75 ohm. The legs are drawn above the core, with the
switches and holds on the axis. The entries below come from runs of copies
of the project under ``signoff sim``, on the schematic core where noted and
on the extracted core otherwise. An earlier bank of resistor legs was drawn
and taken out again in the work before; its figures are kept in 7.3.

7.1 Switch
----------

A switch between the gates sits at the RF common mode. Its resistance, for
W 10 um and 1 mV across it, was read from operating points at each corner
on the schematic:

.. list-table::
   :header-rows: 1

   * - Device and bias
     - tt
     - ss_cold
     - ff_hot
   * - pfet_01v8_lvt, L 0.35, gate at VSS, RF CM 1.05 V
     - 957 ohm
     - 1,188 ohm
     - 862 ohm
   * - pfet_01v8_lvt, L 0.35, gate at VSS, RF CM 1.15 V
     - 780 ohm
     - 892 ohm
     - 734 ohm
   * - nfet_01v8, L 0.15, gate at VDD, terminals at VSS
     - 76 ohm
     - 75 ohm
     - 86 ohm

The lvt PMOS moves 1.6 to 1 over the corners and the window. The NMOS at
VSS moves 1.14 to 1 and is ten times stronger for its width, so the legs
are AC-coupled to NMOS switches at VSS.

7.2 Steps spread by the corners
-------------------------------

The first legs of this work were a res_high_po half on each side in series
with the MIM, the switch taking 40% of a leg's resistance at VDD and the
MIM 45% of its impedance at 1.4 GHz. Their code 3 step came out -9.50,
-9.00 and -8.34 dB at ss_cold, tt and ff_hot (schematic core, gate
attenuation by AC, bench deck att on a copy), against the limit of -9 dB
within 0.5 dB. The cause is the corners themselves: signoff's ss_cold runs
with resistors and capacitors high and ff_hot with both low, so Rg moves
12.5% while a switch's resistance does not follow it and a MIM's reactance
moves the other way. The attempts that found this:

.. list-table::
   :header-rows: 1

   * - Legs (schematic core, gm pair in place unless noted)
     - code 3 step, ss_cold, tt, ff_hot
   * - resistor halves and switches at VDD
     - -9.50, -9.00, -8.34 dB
   * - the switches as fixed resistors
     - -9.48, -9.07, -8.50 dB
   * - every resistance a res_high_po, gm pair removed
     - -9.18, -9.07, -8.88 dB
   * - no resistor halves, switch gates from an ideal replica loop, replica
       finger 0.8 um (another model bin)
     - -9.78, -9.22, -8.63 dB
   * - as above, replica and switch fingers all in the 2 to 3 um bin
     - -9.29, -9.00, -8.68 dB

The kept legs have no resistor halves: a leg is two MIMs and a switch whose
gate level the replica loop sets, with the MIM's reactance 30% of the leg's
impedance. The replica finger (2.5 um) and every switch finger (2.62, 2.38
and 2.54 um) sit in one model bin. On the extracted core the steps are
within 0.31 dB of -3, -6 and -9 dB at every corner and both ends of the RF
common-mode window (rows step_code1 to step_code3).

7.3 Open bank and test-mode margin
----------------------------------

The bank's MIMs pass no DC, so the loss that its open legs cause at the RF
adds to the test-mode difference, whose least margin is at ss, 85 C and
1.71 V (row test_gain_ss_hot). The earlier resistor bank, drawn and
extracted with Rg 75 ohm, took that row to +1.57 dB and was taken out. The
attempts of this work, at that crossing:

.. list-table::
   :header-rows: 1

   * - Circuit
     - test_gain_ss_hot
   * - Rg 100 ohm, no bank (schematic core)
     - +1.23 dB
   * - Rg 100 ohm, resistor legs, parasitics estimated (schematic core)
     - +1.34 dB
   * - Rg 75 ohm, no bank (schematic core)
     - +1.10 dB
   * - Rg 75 ohm, resistor legs (schematic core)
     - +1.19 dB
   * - Rg 75 ohm, legs as kept (schematic core)
     - +1.15 dB
   * - Rg 75 ohm, legs drawn with single MIMs (extracted core)
     - +1.43 dB
   * - the same extraction with the bank's devices removed
     - +1.24 dB
   * - Rg 75 ohm, legs drawn with stacked MIMs (extracted core)
     - +1.38 dB
   * - as above with the wider switches of section 7.5, as kept
     - +1.39 dB

The open bank's cost to code 0, from the band bench on the extracted core
with the bank and on a copy whose extraction and schematic have the bank's
devices removed (the gate trunks stay):

.. list-table::
   :header-rows: 1

   * - Layout and corner
     - 1.0 GHz
     - 1.4 GHz
     - 1.8 GHz
   * - single MIMs, tt
     - 0.15 dB
     - 0.26 dB
     - 0.38 dB
   * - single MIMs, ss, 85 C, 1.71 V
     - 0.20 dB
     - 0.33 dB
     - 0.48 dB
   * - stacked MIMs, tt
     - 0.11 dB
     - 0.18 dB
     - 0.27 dB
   * - stacked MIMs, ss, 85 C, 1.71 V
     - 0.14 dB
     - 0.23 dB
     - 0.34 dB
   * - stacked MIMs and wider switches (as kept), tt
     - 0.12 dB
     - 0.19 dB
     - 0.28 dB
   * - stacked MIMs and wider switches (as kept), ss, 85 C, 1.71 V
     - 0.15 dB
     - 0.24 dB
     - 0.35 dB

With single MIMs, about two thirds of the cost was the switch nodes'
capacitance to VSS, 30, 34 and 50 fF a side for legs A, B and C, most of it
the MIMs' bottom plates with their fringe. A copy with those capacitors
removed from the extraction gave back 0.10, 0.18 and 0.28 dB at tt. Each
leg's MIM was then drawn as a MIM2 stacked on a MIM1 in parallel, with the
switch node on the outer plates (the MIM1's metal3 and the MIM2's metal5)
and the gate on the shielded metal4 between them, which takes the switch
nodes to 20, 21 and 33 fF and the drawn core from 224 by 236 um to 164 by
235 um. Those capacitors now give back 0.06, 0.11 and 0.17 dB at tt, and the
rest is the gate trunks and lines. Row test_gain_ss_hot is met with 0.11 dB
to spare, and the project's aim of 1.2 dB there stays in signoff/pending.

Rg of 75 ohm costs less IIP3 than section 4.5 expected: the worst corner
reads +8.50 dBm against +8.64 dBm with Rg 100 ohm and no bank, because the
open bank takes back most of the gate voltage that the lower Rg gives (the
gain at 1.4 GHz rose only from +3.76 to +3.95 dB at tt).

7.4 Replica loop probed inside an inner loop
--------------------------------------------

The first loop bench broke the loop at the gate of the amplifier's
non-inverting input and read a loop gain of 6 dB with 50 degrees of
margin. Both inputs follow the replica: rsw directly and rhalf by half
through the divider, and the divider's path is positive feedback that the
probe left closed. The probe moved to the replica's gate, which both paths
share, and reads 49 to 59 dB of loop gain and 73 to 81 degrees of margin
at the three corners (row bank_loop_stability).

7.5 Replica level at the slow hot crossing
------------------------------------------

Run at the crossings of ``make crossings``, the replica loop put VON at
1.61 V with a 1.71 V supply at ss, 85 C with the passives low, where its
output stage left saturation and the replica sat 2.6% off its reference
(1.65 V and 0.85% at 1.89 V). The steps still held there (code 3 -8.63 dB),
but the loop bench refused the operating point. The reference resistor was
raised from 513 to 646 ohm and every switch widened by the same ratio, less
3.5% to re-centre the steps, which takes VON to 1.16 V at tt and 1.41 V at
that crossing. The bench now asks VON to stay 0.15 V below VDD. The wider
switches added 0.01 dB to row test_gain_ss_hot.

7.6 Layout of the bank
----------------------

The first drawing was DRC clean but failed LVS with both gates on VDD: the
gate trunks ran on the core's VDD trunk at the right edge, whose metal3 the
trunk's via stack touched. The core's half-width now keeps the VDD trunk
outside the gate trunks. Two via cuts came out 5 nm short of their minimum,
because the switch-node lines were centred between band edges off the 5 nm
grid. Magic extracts the metal4 top-plate straps over the metal3 bottom
plates as capacitors in parallel with each MIM (100 to 200 fF a leg), and
the switch nodes carry more fringe than the schematic's estimate, so the
extracted steps came out -2.84, -5.74 and -8.68 dB at tt. The switch widths
and MIM areas were scaled by 1.05 to 1.07 from a fit of the gate node to
those steps, which gave -3.01, -5.99 and -9.01 dB. With the stacked MIMs
the steps came out 0.05 to 0.09 dB larger, and the switch widths were
scaled by 0.985 to centre code 3 between ss_cold (-9.24 dB) and ff_hot
(-8.77 dB), and later widened for section 7.5, after which code 3 reads
-9.31, -9.01 and -8.71 dB at ss_cold, tt and ff_hot. The stacked MIM2 is 0.4 um narrower than its MIM1 and its metal4
contact column faces outwards, because Magic's rules keep a MIM2 1.34 um
from other metal4 such as the MIM1's bottom-plate strip; for the same rule
the gate lines run 1.2 um above the plates, and the two top-plate contacts
cover opposite halves of the stack, because they must not cross.

In the earlier resistor bank three slips were caught by its checks: a
0.15 um gate pitch that the layout script took as L + 0.29 um where the
generator uses 0.48 um (the script now takes the larger), leg vias on the
MIM's top-plate contact, and an Rg changed in the schematic but not in the
layout.

7.7 Benches of the codes
------------------------

The decoder runs in d_cosim, which survives only one transient in an ngspice
run: an operating point or an AC analysis after it finds the Icarus image
already run. The code benches are therefore one transient each, the band
bench of the codes runs its two band ends as two decks (band_codes_bench.py),
and the model's fit of the steps, an AC run, ties the leg enables as the
decoder sets them. In the code benches, linearize starts a new plot, so
figures measured before it were not found by the print after it; they are
printed first. The holds and the replica's divider are res_high_po, because
res_xhigh_po loses its temperature coefficient in ngspice.

7.8 Noise estimate of the codes
-------------------------------

Bench noise read the chain with the quad frozen at 100 MHz, where the legs'
MIMs (2.5 to 4.8 pF a side) are 330 to 640 ohm, against 24 to 45 ohm at
1.4 GHz (by hand from the drawn sizes). Read there, code 3 came out at 17.9 dB, only 2.4 dB above code 0,
though its gain is 9 dB lower. The datasheet gave codes 1 to 3 an upper
bound by hand instead, code 0's estimate plus the step (18.5, 21.5 and
24.5 dB at tt).

The bench now reads the gate network at the RF. Two more .noise runs take
the differential gate node as their output, at 100 MHz and at 1.4 GHz, and
give the gate network's own noise factor and the source's noise at the
gates. The rest of the chain, from the gm pair to the IF pins, is held as
one noise voltage at the gates, found where the runs overlap: the chain's
noise factor at the IF less the gate network's, times the source's noise at
the gates at 100 MHz. At 1.4 GHz the estimate is the gate network's factor
plus that voltage over the source's noise at the gates, and the 3.92 dB of
folding is added as before (row nf_codes, figure noise.nf_ssb_rf_db). The
voltage came out at 3.73 nV/rtHz in all four codes, as it must when the
legs reach only the gates. The method takes the gm stage's transfer from
the gates as equal at 100 MHz and 1.4 GHz. The quad's source pole, which
the gain budget puts near 10 GHz, would part them by under 0.1 dB (by hand,
not simulated). The gm pair's own noise that reaches the gates through its
gate capacitance is read in the gate runs too and is taken there as gate
noise. A hand estimate puts it well under 1% of the gate network's noise at
1.4 GHz, and it was not simulated apart. tests/test_noise_bench.py runs the bench's own analysis on a
network with a closed form (tests/cases/noise_toy.sp), whose leg acts at
1.4 GHz and not at 100 MHz, and matches it within 0.01 dB.

The figures at tt, from ``signoff sim signoff/mixer.toml noise --corner tt
--at code=0,1,2,3`` on the extracted core, are in the table below.

.. list-table::
   :header-rows: 1

   * - Code
     - Chain read at 100 MHz
     - Gate network at 1.4 GHz
     - Estimate, gates read at 1.4 GHz
     - Estimate less 3k dB
   * - 0
     - 15.48 dB
     - 4.97 dB
     - 16.56 dB
     - 16.56 dB
   * - 1
     - 15.89 dB
     - 6.87 dB
     - 20.40 dB
     - 17.40 dB
   * - 2
     - 16.65 dB
     - 8.59 dB
     - 23.86 dB
     - 17.86 dB
   * - 3
     - 17.91 dB
     - 10.24 dB
     - 27.21 dB
     - 18.21 dB

The clean-clone run of ``.ci/run`` that added the row gives 16.76, 20.61,
24.10 and 27.47 dB at ss_cold, the worst corner in every code, and 16.42 to
27.06 dB at ff_hot.

The bound by hand was no bound: the measured estimates lie 1.9 to 2.7 dB
above it. The step is referred to the pin voltage, but the noise figure to a
100 ohm source, and the input impedance at 1.4 GHz falls from 426 ohm in
code 0 to 211 ohm in code 3 (magnitudes of the model bench's fitting runs
on the extracted core, as in the datasheet), so the source's divider loses
2.1 dB more in code 3 (by hand). Code 0's own estimate read at the IF also leaves out the 1.1 dB that
the gate's capacitance costs at 1.4 GHz. The bound was withdrawn and the
datasheet now gives the estimate of each code. Row nf_ssb keeps its figure
read at 100 MHz, on which the stretch row has been judged from the start.

7.9 Legs refitted for the lower Rsh
-----------------------------------

The legs sit in parallel with Rsh, so the lower Rsh of section 4.7 changed
code 0's attenuation, and the legs had to grow to keep their steps. For Rsh
at 200 ohm a side (attempt 4) the added conductance a side rises by hand from
6.0, 8.5 and 12.0 mS to 7.6, 10.7 and 15.1 mS for legs A, B and C, about
25.6% in every leg. The switch widths and MIM areas were first scaled by
that ratio, which gave code 3 steps of -9.12 dB at tt and -9.45 dB at
ss_cold, 0.05 dB from the limit. A second fit from those steps took legs A,
B and C back by 3.2%, 1% and 2.4%, which centred code 3 at -9.00 dB at tt
between -9.31 and -8.67 dB at ss_cold and ff_hot (bench codes, extracted
core). For Rsh at 250 ohm (attempt 5, kept) every leg was scaled by 0.947,
the ratio of the hand conductances, which gives code 3 -8.96 dB at tt
between -9.27 and -8.65 dB. Every switch finger stays between 2 and 3 um, in
the replica's model bin, so the switches now have 3, 4 and 5 fingers (W 6.03,
8.44 and 11.8 um). Leg B's MIM would exceed the generator's 30 um side, so
it is drawn as two stacks like leg C. The drawn core is 171.7 by 230.8 um.

The open bank's cost to code 0 was measured again as in section 7.3, with
bench band on the extracted core and on a copy whose extraction and
schematic have the bank's devices and the capacitors on the switch nodes
removed (the gate trunks stay). The table lists the cost.

.. list-table::
   :header-rows: 1

   * - Circuit and corner
     - 1.0 GHz
     - 1.4 GHz
     - 1.8 GHz
   * - Rsh 200 ohm, legs of attempt 4, tt
     - 0.09 dB
     - 0.15 dB
     - 0.23 dB
   * - Rsh 200 ohm, legs of attempt 4, ss, 85 C, 1.71 V
     - 0.12 dB
     - 0.20 dB
     - 0.29 dB
   * - Rsh 250 ohm, legs as kept, tt
     - 0.10 dB
     - 0.16 dB
     - 0.24 dB
   * - Rsh 250 ohm, legs as kept, ss, 85 C, 1.71 V
     - 0.12 dB
     - 0.21 dB
     - 0.30 dB

Against the release with Rsh at 800 ohm (0.12, 0.19 and 0.28 dB at tt) the
cost fell by about a seventh although the legs are a fifth wider. The gate
node's source resistance fell in nearly the same ratio (Rg and Rsh in
parallel, 57.7 against 68.6 ohm a side), which is the likely cause, though
no run separated the two.

The switch nodes were probed in copies of bench ip3codes' decks, run by hand
over the bench's Fourier window of that release, 20 to 70 ns, before the
legs had settled (see below). The bench raises its tones 3 dB with each
code, so the gates carry the same level in every code and a closed switch
sees the same swing in codes 2 and 3. The table gives the swing of the kept
circuit with the tones at -6 dBm.

.. list-table::
   :header-rows: 1

   * - Corner
     - Across a closed switch
     - Node against VSS
     - VON
     - Least Vgs - Vth
   * - tt
     - 105 mV peak
     - +63 to -65 mV
     - 1.16 V
     - 0.40 V
   * - ss_cold
     - 103 mV peak
     - +60 to -62 mV
     - 1.14 V
     - 0.33 V

The swing is 15% below the earlier release's (123 mV at tt), because the
gate is attenuated 1.5 dB more, and the overdrive moved by less than 6 mV.
An open switch stays 0.65 V below threshold at the same swing, and no switch
node goes below -69 mV, far from opening a junction.

The logic block in co-simulation closes the legs about 1 ns into a run of
bench ip3codes. VON then rises by 14 mV over 50 ns and falls back to 11 mV
above its open-bank level by about 250 ns (tt, code 3, probed by hand), and
the third-order products follow it for about 200 ns. The bench therefore
runs 270 ns and reads 220 to 270 ns, which is within 0.04 dB of the last
50 ns of runs by hand of 320 ns at tt and 420 ns at ss_cold and ff_hot, in
every code.

The switches raise the IIP3 of every code: their own third-order product
cancels part of the core's, most in code 1 and least in code 3 at tt and
ss_cold. With each closed switch replaced by a fixed resistor of its
on-resistance (the inverse of its mean gds over the window: 248, 177 and
125 ohm for legs A, B and C at tt, 271, 192 and 136 ohm at ss_cold), every
code reads code 0's IIP3 within 0.3 dB, as the next table shows (figure
iip3_less_3k_dbm for codes 1 to 3, row iip3 at RF CM 1.10 V for code 0; LO
and IF buffers drawn).

.. list-table::
   :header-rows: 1

   * - Switches and corner
     - Code 1
     - Code 2
     - Code 3
     - Code 0
   * - MOS, tt
     - +15.7 dBm
     - +14.8 dBm
     - +11.8 dBm
     - +10.9 dBm
   * - fixed resistors, tt
     - +10.9 dBm
     - +10.9 dBm
     - +11.0 dBm
     -
   * - MOS, ss_cold
     - +14.0 dBm
     - +13.1 dBm
     - +10.8 dBm
     - +10.2 dBm
   * - fixed resistors, ss_cold
     - +10.3 dBm
     - +10.4 dBm
     - +10.5 dBm
     -
   * - MOS, ff_hot
     - +14.5 dBm
     - +18.6 dBm
     - +13.9 dBm
     - +10.8 dBm

Row iip3_codes keeps 5.8 dB or more to spare at every corner (+11.81,
+10.82 and +13.94 dBm in code 3 at tt, ss_cold and ff_hot). The MOS rows are
from ``signoff sim`` of bench ip3codes and code 0 from row iip3 of the
release run, both on the extracted blocks; the probed, long and
fixed-resistor decks were run by hand from copies of the bench's run
folders. Why the cancellation falls as legs are added, and why code 2 reads
highest at ff_hot, was not looked into. VON was probed at tt only, and the
fixed-resistor runs were not made at ff_hot.

8. Drawn buffers
================

The LO buffer and the IF buffer are drawn by layout/lo_buffer.tcl and
layout/if_buffer.tcl, which share their procedures with the core through
layout/common.tcl. Every whole-circuit row now simulates the three drawn
blocks from their extractions; the reference and bank_bias are still
schematics, and the estimates between blocks in cells/mixer_top.spice stay.

8.1 LO swing floor
------------------

Before the LO buffer was drawn, its differential swing at LOB was measured
on its schematic, with its wire estimates, by bench lo_swing of
signoff/lo_buffer.toml: 0 dBm at 1.7 GHz from the fixture's source, an ideal
50 uA into IBIAS, and the extracted core's quad gates as the load, the core
biased as in bench core. The swing is the peak-to-peak of v(LOB_P) -
v(LOB_N) over 17 LO periods.

.. list-table::
   :header-rows: 1

   * - Corner
     - Schematic
     - Floor
     - Drawn
   * - tt
     - 1370.5 mV
     - 1233 mV
     - 1377.1 mV
   * - ss_cold
     - 1091.9 mV
     - 982 mV
     - 1105.9 mV
   * - ff_hot
     - 1360.4 mV
     - 1224 mV
     - 1344.7 mV

Each floor is the schematic's swing less 10%, rounded down to the mV. The
tolerance covers the drawn wiring at the stage nodes and at LOB, which the
schematic's 3 to 10 fF estimates only guessed. The drawn buffer carries
37 fF on each LOB net, 15 to 21 fF on each stage node and 63 fF on each
input gate node, and meets every floor with 11 to 12% to spare.

8.2 LO buffer layout
--------------------

XRTERM and the eight XRTOP resistors were 0.48 um long, shorter than the
generator draws: it forces 0.50 um, whose 0.34 um body breaks the 0.35 um
poly rule (nine errors in Magic's full rules), and LVS then refused the
0.48 against 0.50 um length. Both views now use 0.51 um, 101.6 rather than
99.9 ohm at tt, which moved the schematic's swing by less than 0.6%. Note
that signoff's LVS compared these resistor lengths, although its help says
that resistor bodies are not compared. Three slips of the first drawing
were caught by its checks: a VDD column drawn to the other column's height
ran into XCDEC's bottom plate and shorted VDD to VSS; two XRTOP instances
shared a name, so one placement moved the other and LVS missed four
resistors; and via enclosures, metal1 area at the inverter gates and via1
on the resistor pads gave the rest of the first DRC errors.

Every CML pair is interdigitated with dummies, with its two loads side by
side. The output pair, its loads and the LOB exits are mirrored about the
block's axis, and LOB_P and LOB_N leave at the bottom edge toward the core.
The output tail and the common-mode loop sit directly below the output
loads rather than beside them, which keeps the block 53.45 um wide, and the
eight top resistors are in two rows of four. The block measures 53.45 um by
236.94 um (12,617 um2), and Magic extracts 965 fF of wiring.

The drawn buffer's planted fault (tests/faults/lo_sense_divider_length.patch)
shortens the sense divider's XRCMB from 38 to 28 um in both the script and
the schematic, so LVS still matches. LOB then sits about 95 mV higher, the
loop takes tail current from the output stage, and row lo_swing_ss_cold
fails at 794.6 mV against its 982 mV floor. The plan's example of a slip, an
output load drawn at twice its length, cannot serve: LVS compares resistor
lengths here, and a longer load raises the swing.

8.3 IF buffer layout and well junctions
---------------------------------------

Each follower sits in its own p-well, ringed by a p-tap on its source, and
both p-wells sit over one deep n-well, whose n-well ring and the bar between
the p-wells are tied to VDD. The sinks are two rows, cross-coupled, with
dummies at the ends; XMB sits on the axis of one row and a dummy of its size
on the other. The CK MIMs, XRP, XRN, XCP and XCN are mirrored about the
axis. The block measures 83.30 um by 76.30 um (6,396 um2), and Magic
extracts 779 fF of wiring. The first drawing had 1012 via1 enclosure errors
where strip ends were flush with their vias, 8 via2 errors where the IF
trunk overhung short bands, and 40 on the stack from XCP's bottom plate;
each was fixed in the script.

Magic's SKY130 extraction holds no p-well to deep n-well junction and gives
deep n-well only an area capacitance. tools/well_junctions.py reads the
drawn wells' area and perimeter, which the layout script writes to
build/layout/if_buffer.wells, and the kit's pw2dn and ps2dn models from the
combined library that signoff simulates, at the DC bias of each junction
and 27 C, because ngspice ignores the models' tref of 30 C. It adds the
shortfall against Magic's figure as a capacitor and writes
build/extracted/if_buffer.wells.spice, the netlist that every configuration
simulates. It takes the largest of the three corners, ss_cold, because one
netlist serves them all and the junctions load only the IF pins and the
supply. Its figures equal an ngspice AC run of the kit's diodes within
0.01%.

.. list-table::
   :header-rows: 1

   * - Nets
     - Model
     - Area, perimeter
     - Magic
     - Kit at tt, ss_cold, ff_hot
     - Added
   * - IF_P to VDD, IF_N to VDD
     - pw2dn
     - 398.9 um2, 80.5 um
     - 100.6 fF
     - 128.8, 148.6, 105.4 fF
     - 48.1 fF
   * - VDD to VSS
     - ps2dn
     - 1050.5 um2, 142.2 um
     - 139.5 fF
     - 126.0, 149.6, 100.5 fF
     - 10.2 fF

The followers' wells are smaller than the 32 by 16 um of the estimate of
section 3.8, so each IF pin now carries 149 fF to VDD against 160 fF. The
drawn gate nodes carry about 29 fF of wiring against the 10 fF estimate,
which moves the gain at IF 200 MHz (section 8.6). Magic also counts the
metal4 over metal3 under each MIM's top plate as wiring, 45 fF from IN to IF
beside each 1 pF CK, which seems to count part of the MIM twice; it was left
in, because it moves the gain at IF 200 MHz by 0.005 dB. The script first read the
sinks' W from the schematic as the integer 43 in the fault copy, and
split_device divided it as an integer into 0; the generator drew 0.42 um
fingers and LVS failed. split_device now divides as real numbers.

The planted fault ifbuf_sink_width patches the sinks' W on the XMSP line of
the schematic, from which the layout script reads the sinks' W, L and nf,
so the drawn sinks shrink with it and LVS still matches. It is built with
``make layout`` and fails row model_iip3 of the whole circuit and row
ifbuf_gain of the block (-8.02 dB at tt against its floor of -2.54 dB).

8.4 IF buffer's own rows
------------------------

Bench ifbuf drives each input through 500 ohm from the core's load-node
level at the corner (1.358, 1.232 and 1.489 V, from the model bench's
fit_core_ac run on the extracted core), with 200 ohm across the IF pins and
0.3 pF from each pin to VSS. Two tones of -15 dBm each (in 100 ohm
differential) at 99 and 101 MHz give the IIP3; at tt it reads +21.93,
+21.97 and +21.98 dBm at -15, -20 and -25 dBm, so the products slope at
3 dB/dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, schematic
     - Gain, drawn
     - IIP3, schematic
     - IIP3, drawn
   * - tt
     - -2.118 dB
     - -2.128 dB
     - +21.93 dBm
     - +21.87 dBm
   * - ss_cold
     - -2.025 dB
     - -2.037 dB
     - +21.16 dBm
     - +21.10 dBm
   * - ff_hot
     - -2.240 dB
     - -2.248 dB
     - +22.22 dBm
     - +22.15 dBm

The floors are the schematic's worst figures less a tolerance for the
drawing: gain at least -2.54 dB (ff_hot less 0.3 dB) and IIP3 at least
+20.16 dBm (ss_cold less 1 dB).

8.5 Benches that reach into a drawn block
-----------------------------------------

Extraction renumbers devices, so tools/netlist_probe.py finds a device by
its nets. The common-mode loop probe takes the one nfet of lo_buffer whose
gate is on cm_sense, and the replica loop probe the one device of bank_bias
whose gate is on VON and which has rsw on a diffusion; merge_fingers.py
sorts the diffusions by name, so rsw may come second. No device or more than
one stops the bench with that message. On the schematic, both probes gave
byte-identical netlists and figures before and after the change at tt. The
noise bench shows the thermal noise of poly on a res_high_po of its own,
fed by an AC current source with no DC current, against sqrt(4kTR) at the
resistor's own temperature (row poly_thermal_noise); it no longer reads the
IF buffer's resistor.

The core bench's LO sources were set again from bench lodrive on the whole
circuit with the drawn LO buffer. The edges at the quad gates came out 9 to
25 ps slower than on the schematic buffer (ss_cold fall 158.4 against
133.2 ps), and the swing, output resistance and common mode within 0.3%.
With the drawn IF buffer through its extracted netlist and the new sources,
core_iip3 reads +11.66, +11.46 and +10.49 dBm at tt, ss_cold and ff_hot,
against +11.70, +11.61 and +10.48 dBm before.

8.6 Rows before and after each drawing
--------------------------------------

Every row of signoff/mixer.toml was run three times, each with ``signoff
run signoff/mixer.toml --only spec`` or in full: before the drawing (the
clean-clone CI run of commit 720a325, schematic buffers with their
estimates), with the LO buffer drawn and the IF buffer still on its
schematic (a copy of the project), and with both drawn (the clean-clone CI
run of commit ea70c2b, whose values equal, value for value, those of the
first run with both drawn). The table gives the
worst figure of the three corners and, after the semicolon, the worst of
the two crossing corners where the row runs there.

.. list-table::
   :header-rows: 1

   * - Row
     - Before
     - LO buffer drawn
     - Both drawn
   * - gain
     - +1.53; +1.02 dB
     - +1.50; +0.99 dB
     - +1.50; +0.97 dB
   * - iip3
     - +10.25; +9.58 dBm
     - +10.18; +9.57 dBm
     - +10.19; +9.59 dBm
   * - flatness
     - -1.00; -1.22 dB
     - -1.03; -1.25 dB
     - -1.03; -1.25 dB
   * - lo_feedthrough
     - -40.1 dBc
     - -38.7 dBc
     - -39.6 dBc
   * - lo_feedthrough_offset
     - -37.1 dBc
     - -36.1 dBc
     - -37.0 dBc
   * - test_gain
     - +0.94; +1.23 dB
     - +0.96; +1.25 dB
     - +0.97; +1.27 dB
   * - power (tt)
     - 42.61 mW
     - 42.58 mW
     - 42.58 mW
   * - headroom_m1
     - 105.4; 87.2 mV
     - 93.8; 88.4 mV
     - 93.6; 88.3 mV
   * - headroom_m2
     - 104.7; 87.6 mV
     - 93.8; 87.8 mV
     - 93.6; 87.8 mV
   * - headroom_m7
     - 87.4; 53.2 mV
     - 87.3; 53.0 mV
     - 87.3; 53.0 mV
   * - lo_cm_stability
     - 87.2 deg
     - 86.3 deg
     - 86.3 deg
   * - nf_ssb
     - 17.80; 18.36 dB
     - 17.80; 18.36 dB
     - 17.81; 18.37 dB
   * - iip3_codes
     - +9.15 dBm
     - +8.95 dBm
     - +8.95 dBm
   * - model_iip3
     - +9.98; +9.24 dBm
     - +9.91; +9.22 dBm
     - +9.92; +9.23 dBm
   * - test_gain_ss_hot
     - +1.27 dB
     - +1.28 dB
     - +1.30 dB
   * - offset_sigma
     - 1.11 mV
     - 0.98 mV
     - 0.98 mV
   * - ifband_200m (aim)
     - -1.21; -1.69 dB
     - -1.21; -1.69 dB
     - -1.27; -1.78 dB

Five rows moved by more than 0.3 dB or 10% of their margin:

- The LO feedthrough rose by 1.0 to 1.4 dB with the LO buffer drawn and fell
  by 0.9 to 1.1 dB with the IF buffer drawn, 0.4 dB worse in all at tt and
  ff_hot (-39.6 dBc at ff_hot against the limit of -30 dBc). Two causes
  change together and were not separated. The drawn LO buffer's edges at
  the quad gates are 9 to 25 ps slower (section 8.5), which lengthens the
  time in which both devices of a quad pair conduct. And the sixty samples
  draw the LO buffer's mismatch afresh on its extraction, whose devices are
  renumbered and joined, so they are not the same circuits as before (the
  worst sample moved from 42 to 54). The drawn IF buffer's gate nodes carry
  29 fF of wiring against the 10 fF estimate, which filters the LO at the
  gates by about 0.9 dB more.
- The spread of the input offset fell from 1.11 to 0.98 mV sigma with the
  LO buffer drawn, against the limit of 1.33 mV. The LO buffer's own offset
  at LOB unbalances the quad, and its devices draw new samples on the
  extraction; the sigma of 60 samples has a standard error of about 9%.
- The headroom of M1 and M2 at ff_hot fell by 11 to 12 mV, to 93.6 mV
  against the limit of 50 mV, with the LO buffer drawn, and the IIP3 rows
  at the corners by 0.06 to 0.24 dB. Both follow the slower LO edges, which
  hold the quad's common-source node low for longer in each transition.
  The crossing rows, where the margins are least, moved by less than 2 mV
  and 0.05 dB.
- The gain at IF 200 MHz fell by 0.04 to 0.08 dB with the IF buffer drawn,
  because the gate nodes carry more wiring than the estimate. At tt it is
  now 1.01 dB below the gain at 100 MHz, just outside the project's aim of
  1 dB, which the aim's pending row records.
- The test-mode difference at the slow hot crossing rose from +1.27 to
  +1.30 dB, within the limit of 1.5 dB and outside the aim of 1.2 dB.

No row of the specification was missed at any stage, and
``iip3_stretch`` stays met at the three corners (worst +10.19 dBm, at
ss_cold).

8.7 Model fit of the planted IF buffer fault
--------------------------------------------

With the fault ifbuf_sink_width planted in the drawn IF buffer, the model
bench stopped at ss_rc_low_1v89 with "no cubic term within its range meets
the core's IIP3 at -15 dBm", and signoff does not count a stopped run as a
catch. The starved followers make the core's IIP3 rise with level (+4.29
at -15 dBm, +6.64 dBm at -10 dBm), which no cubic term of the range
reaches. The schematic fault had passed at that corner, at -3.99 dBm. The
cubic term now keeps the nearer end of its range with a note, as the load
limit already did, and row model_iip3_m15 judges the fit; on the fault
copy that row reads -0.56 dB and row model_iip3 -4.00 dBm at
ss_rc_low_1v89, so the fault is caught there. Without the fault the fit
brackets its target at every corner, and the model's figures are
unchanged.
