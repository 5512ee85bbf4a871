==================================================
arrow-mixer wide-band down-conversion mixer
==================================================

1. Description
==============

arrow-mixer is a double-balanced down-conversion mixer for the second
conversion of a cable-modem tuner, built with the 1.8 V MOS devices of SKY130.
It converts RF from 1.0 to 1.8 GHz with an LO from 0.9 to 1.7 GHz to an IF of
100 MHz (band 50 to 200 MHz). Linearity comes from resistive source
degeneration and a resistive gate attenuator, so the signal path holds no
inductor or LC network. The IP runs from 1.71 to 1.89 V at -20 to 85 C.

The measured figures of this release, with the run that made each, are in
section 2 of the README. They come from simulation of the core's extracted
layout with the LO buffer, the IF buffer and the reference on their
schematics.

2. Operation
============

2.1 Signal path
---------------

The RF input is DC-coupled. Two 200 ohm resistors in parallel (Rg, 100 ohm)
feed each gate of the gm pair, and a shunt Rsh of 1.6 kohm between the gates
forms the attenuator with them. The gm pair M1 M2 (nfet_01v8_lvt, W 200 L 0.5)
carries 2 mA per side through 50 ohm source resistors to a common 4 mA tail
of three devices. The quad M3 to M6 (W 150 L 0.35) switches the pair's
current between the two 500 ohm loads, and PMOS bleed sources (L 0.35) feed
1.10 mA into each load node, so the quad carries the whole 2 mA while RL
carries 0.9 mA.

The IF buffer's input is a unity-gain Sallen-Key low-pass. An 840 ohm
resistor leads from each load node to its follower's gate, and a 1 pF
capacitor CK feeds the follower output back to the load node. At the IF the
gate follows and CK loads the node by only a fifth of its value, while at the
LO and the sum products it loads the node fully. The response from the load
nodes to the IF pins loses 0.28 dB at 100 MHz and rejects the LO at 0.9 GHz
by 20.0 dB against 100 MHz at tt (15.1 dB at ff_hot, bench iffilter). The
NMOS source followers of 4.5 mA sit in isolated p-wells with their bodies on
their sources, which gives them a gain of 0.79 into the 200 ohm load.

2.2 LO path
-----------

The LO pins see an on-chip 100 ohm termination and 0.8 pF coupling capacitors.
Four CML stages limit the LO, and the last stage drives the quad gates
directly. The output stage's tail is 2.4 mA fixed and the rest set by the
loop. Its common mode is held by that loop at the RF common mode plus
0.27 V, which the core brings out as the midpoint of Rsh (RFCM), so the gm
pair keeps its drain headroom across the accepted RF common-mode window.

2.3 Bias
--------

A beta-multiplier reference with a res_high_po resistor and a start-up branch
gives one 50 uA output to each of the three other blocks. Each block mirrors
its own currents from that input. The currents scale with 1/(mu R^2), to
about 0.7 times at ss_cold and 1.5 times at ff_hot, while gains set by ratios
of like resistors hold.

The design currents of the blocks at tt are listed below.

=============  ===============================================  ==========
Block          Branches                                          Current
=============  ===============================================  ==========
bias_ref       core, cascode bias, three outputs, start-up       0.3 mA
lo_buffer      four CML stages, output stage 8.0 mA, CM loop     about 10 mA
mixer_core     4.0 mA tail (1.8 mA in RL, 2.2 mA from bleeds)    4.0 mA
if_buffer      two followers                                     9.0 mA
=============  ===============================================  ==========

The measured supply current of the whole IP is 23.1 mA (41.6 mW) at tt,
16.3 mA (27.9 mW) at ss_cold and 33.8 mA (63.8 mW) at ff_hot (power bench).

3. Test mode
============

While TEST_EN is low the sequencer holds its registers in reset, LO_SEL is
low and the LO pins drive the quad. After TEST_EN rises, two flip-flops on
TEST_CLK release the reset, and on the third rising edge LO_SEL rises and the
sequence below starts. It repeats while TEST_EN stays high. When TEST_EN
falls, LO_SEL, TEST_P and TEST_N return to 0 at once, with or without
TEST_CLK.

The sequence of states is given in the table below, one step a TEST_CLK
period.

=========  ======  ======  ======================================
Steps      TEST_P  TEST_N  Quad
=========  ======  ======  ======================================
0 to 3     1       1       HOLD, LO buffer idle and balanced
4 to 7     1       0       POS, LOB_P high
8 to 11    0       1       NEG, LOB_N high
=========  ======  ======  ======================================

With a DC differential input the IF output is a square wave. The test program
applies +40 mV and then -40 mV and takes the test-mode gain as (2/pi) times
the difference of the two amplitudes over 80 mV, where each amplitude is half
of POS minus NEG read over the last half of each plateau. The difference
cancels the input offset.

4. Conditions of use
====================

The driving stage must meet the conditions below, which the benches apply.

==============================  ======================================
Condition                       Value
==============================  ======================================
RF common mode                  1.05 to 1.15 V, 1.10 V nominal
RF differential DC offset       at most 1 mV
RF source                       20 ohm differential
LO drive                        0 dBm from 100 ohm differential
IF load                         200 ohm differential, 0.3 pF a pin
TEST_EN, TEST_CLK               CMOS, 10 MHz clock
==============================  ======================================

5. Limitations
==============

The noise figure is an estimate from .noise with the quad frozen in the POS
state through the test pins, plus 3.92 dB for the folding of white noise by a
square-wave LO; ngspice has no periodic noise analysis. The IIP3 at -15 dBm a
tone is +9.19 dBm at tt and +6.98 dBm at ss_cold on the extracted core. The
IP3-against-level sweeps are left to the behavioural model, which is not yet
built. The gain at IF 200 MHz is 1.00 dB (tt) to 1.47 dB (ss_cold) below the
gain at 100 MHz, and the IF buffer is not yet drawn.
