=============================
arrow-mixer design notes
=============================

1. Purpose
==========

Each entry below is a design failure met while the first cut of the mixer was
built, with its cause and the fix that was made. Figures are from schematic
simulations at tt unless a corner is named. Those of sections 2 and 3 come
from block testbenches run while each block was designed, which are not kept
in the project. Those of section 4 come from the project's benches under
``signoff sim``, on copies of the project that held each attempt.

2. Circuits
===========

2.1 Reference started without its start-up device at ff_hot
------------------------------------------------------------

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
mode at RFCM with a small loop (84 degrees of phase margin at tt), which tracks
the RF common mode within 16 mV at all three corners.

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

4. Open rows and their attempts
===============================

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
(sample 9, after the changes of section 4.2). The design did not gain the missing 4 dB of filtering, so the
margin is not shown. The next step combines a second pole placed where it acts
(capacitance at the follower gates or across the load nodes, near 0.7 pF)
with a wider gm pair, and rechecks the 1.8 GHz gain and IIP3.

The offset bench (row offset_sigma) now splits the input offset at the RF
pins by source on the 60 fixed-seed samples of each corner, with the LO
stopped and the quad held in POS and NEG through the test pins. The mixer is
the first instance with kit devices in both the offset and the feed decks, so
a seed draws the same mismatch in both. The largest offsets are those of
sample 44 (2.68 mV at tt, 2.84 mV at ff_hot) and sample 9 (1.86 and
1.91 mV). Sample 9 gives the worst feedthrough of the 20-sample runs, and
sample 44 the miss with -1 mV of driver offset on 60 samples (Design review
of the architecture plan, finding 12). The sigma of each share over the 60
samples (schematic) is given in the table below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vos
     - gm pair
     - Rs
     - gate network
   * - tt
     - 0.882 mV
     - 0.876 mV
     - 0.264 mV
     - below 1 pV
   * - ss_cold
     - 0.874 mV
     - 0.878 mV
     - 0.207 mV
     - below 1 pV
   * - ff_hot
     - 0.907 mV
     - 0.878 mV
     - 0.348 mV
     - below 1 pV

The gate network adds no offset, because the attenuator carries no DC current
with the pins at the same voltage, and its mismatch only scales the gain.
The sigma of 0.91 mV meets the 1.33 mV budget (Wide-Band Down-Conversion
Mixer: Architecture, section 4.4), but that budget assumed 12 dB of filtering
that the IF chain does not give, so the row alone does not show the
feedthrough margin.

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

4.3 Breaking the LO common-mode loop
------------------------------------

A first loop check of the LO buffer showed a false -78 degrees of phase
margin, because the loop was broken at the gate of the controlled tail, which
removed that gate's several picofarads from the error amplifier's output. The
loop is now broken at the error amplifier's input with a 7 fF stand-in for
that gate, and shows 87 to 89 degrees over the three corners.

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
