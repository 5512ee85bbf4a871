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
inductor or LC network. The IP runs from 1.71 to 1.89 V at -20 to 85 C and
takes 42.2 mW at the typical corner.

The IP holds five blocks: a resistively degenerated Gilbert cell
(mixer_core, drawn), a limiting LO buffer with an output common-mode loop
(lo_buffer), a source-follower IF buffer with a Sallen-Key input
(if_buffer), a self-biased reference (bias_ref) and a logic block
(mixer_logic, synthesised) that holds the test sequencer and the gain
decoder. A Verilog-A model of the whole circuit, fitted at each corner,
carries the long sweeps. The switched attenuator bank that the gain decoder
is meant to drive is not in this release (section 7).

.. code-block:: text

                     +-------------------- mixer_core (drawn) --------------------+
    RF_P/RF_N ------>| Rg, Rsh -> gm pair M1 M2 -> quad M3..M6 -> RL, bleed M9 M10 |--+
                     |            Rs, tail M7        ^                             |  |
                     +-------------------------------|-----------------------------+  |
                          | RFCM                     | LOB_P/N                        v
                          v                          |              if_buffer: Sallen-Key input,
    LO_P/LO_N ------> lo_buffer: 100 ohm, AC coupling, mux, 4 CML stages, CM loop   followers --> IF_P/IF_N
                          ^
    LO_SEL, TEST_P, TEST_N <-- mixer_logic (test_seq) <-- TEST_EN, TEST_CLK
    LEG_A..LEG_C (not connected) <-- mixer_logic (gain_decoder) <-- GAIN[1:0], TEST_EN
    bias_ref: beta multiplier --> 50 uA to lo_buffer
              threshold-referenced loop --> 53.75 uA to mixer_core, 50 uA to if_buffer

Every figure in this datasheet is simulated. Each names its source: the
extracted layout of the core with the other analog blocks on their
schematics (extracted), a block alone on its schematic (schematic), the
behavioural model (model), the RTL (RTL) or the routed logic block (routed).
The runs are ``signoff run signoff/mixer.toml`` and ``signoff run
signoff/mixer_core.toml`` of this release (``make test``), with ngspice 45
and the PDK's models, unless another command is named.

2. Pins
=======

The pins of the analog IP (mixer_top) are listed below, at 1.80 V and 27 C
unless noted.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Level, load and requirement on the driving stage
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V, 23.4 mA at tt (section 5)
   * - RF_P, RF_N
     - input
     - DC-coupled. The driving stage sets the common mode, 1.10 V nominal,
       accepted from 1.05 to 1.15 V, and must hold its differential DC
       offset within 1 mV. Source 20 ohm differential. Input resistance
       1.8 kohm differential at DC (1.6 kohm at ff_hot, 2.0 kohm at ss_cold,
       fitted by the model bench)
   * - LO_P, LO_N
     - input
     - 0 dBm from 100 ohm differential into the on-chip 100 ohm termination,
       AC-coupled inside
   * - IF_P, IF_N
     - output
     - 0.66 V DC (0.50 V at ss_cold, 0.82 V at ff_hot, bench power,
       extracted). Load 200 ohm differential and 0.3 pF from each pin to VSS
   * - LO_SEL, TEST_P, TEST_N
     - input
     - CMOS from test_seq. LO_SEL high hands the quad to TEST_P and TEST_N

The logic block mixer_logic (rtl/mixer_logic.sv) is placed beside the
analog IP. It holds the sequencer test_seq and the gain decoder
gain_decoder, and has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Function
   * - TEST_EN
     - input
     - CMOS. Low holds the sequencer in reset and selects the LO pins.
       High forces the gain decoder to code 0
   * - TEST_CLK
     - input
     - CMOS, 10 MHz tester clock, used only in test mode
   * - GAIN[1:0]
     - input
     - CMOS, static. Code k asks for a gain 3k dB below code 0 (section 7)
   * - LEG_A, LEG_B, LEG_C
     - output
     - thermometer of GAIN for the attenuator legs, all low while TEST_EN
       is high. Not connected in this release

3. Operating conditions
=======================

The IP is specified, and every bench is run, under the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply
     - 1.71 to 1.89 V, 1.80 V nominal
   * - Temperature
     - -20 to 85 C
   * - RF frequency
     - 1.0 to 1.8 GHz
   * - LO frequency and level
     - 0.9 to 1.7 GHz, 0 dBm from 100 ohm differential
   * - IF
     - 100 MHz, band 50 to 200 MHz
   * - RF common mode and offset
     - 1.05 to 1.15 V, at most 1 mV differential DC
   * - RF source
     - 20 ohm differential
   * - IF load
     - 200 ohm differential, 0.3 pF a pin
   * - TEST_EN, TEST_CLK, GAIN[1:0]
     - CMOS, 10 MHz clock, GAIN static

The three corners of the tables below are tt (tt devices, 1.80 V, 27 C),
ss_cold (ss devices, 1.71 V, -20 C, resistors and capacitors high) and ff_hot
(ff devices, 1.89 V, 85 C, resistors and capacitors low).

4. Electrical characteristics
=============================

The rows of the specification are listed below at tt and at the worst of
the three corners. The conditions are those of section 3, with RF at 1.4 GHz
and -15 dBm, LO at 1.3 GHz and 0 dBm, and an RF common mode of 1.10 V,
unless noted.

.. list-table::
   :header-rows: 1
   :widths: 17 25 11 11 15 21

   * - Row
     - Conditions
     - Limit
     - tt
     - Worst (corner)
     - Source, bench
   * - gain
     - conversion gain at 1.4 GHz, IF 100 MHz
     - >= 0 dB
     - +3.76 dB
     - +2.97 dB (ff_hot)
     - extracted, band
   * - iip3
     - two -15 dBm tones at 1.38 and 1.42 GHz
     - >= +5 dBm
     - +9.37 dBm
     - +8.64 dBm (ss_cold)
     - extracted, ip3
   * - flatness
     - gain at 1.8 GHz minus gain at 1.0 GHz, IF 100 MHz
     - -3 to +3 dB
     - -1.00 dB
     - -1.13 dB (ss_cold)
     - extracted, band
   * - lo_feedthrough
     - LO at the IF pins against the IF, 60 mismatch samples a corner
     - <= -30 dBc
     - -42.3 dBc
     - -38.9 dBc (ff_hot)
     - extracted, feed
   * - test_gain
     - test-mode gain minus conversion gain at 1.0 GHz, sequencer acting
     - -1.5 to +1.5 dB
     - +0.86 dB
     - +1.00 dB (ss_cold)
     - extracted, test
   * - power
     - whole IP converting
     - <= 44 mW at tt
     - 42.2 mW
     - tt only
     - extracted, power
   * - main_typical, main_corners
     - whole circuit converting 1.4 GHz to 100 MHz
     - >= 0 dB
     - +3.76 dB
     - +2.97 dB (ff_hot)
     - extracted, main
   * - startup
     - supply ramp until the reference is within 5% of its final current
     - <= 5 us
     - 0.43 us
     - 0.68 us (ss_cold)
     - schematic, startup
   * - lo_cm_stability
     - phase margin of the LO buffer's common-mode loop
     - >= 60 deg
     - 87.2 deg
     - 87.2 deg (tt)
     - extracted, cmloop
   * - model_gain
     - model gain at 1.4 GHz minus the transistors'
     - -1 to +1 dB
     - +0.29 dB
     - +0.34 dB (ss_cold)
     - model against extracted, model
   * - core_iip3
     - core alone, IIP3 at its load nodes
     - >= +5 dBm
     - +10.32 dBm
     - +9.49 dBm (ff_hot)
     - extracted, core (mixer_core.toml)
   * - iip3_stretch
     - as iip3, stretch goal
     - >= +10 dBm
     - +9.37 dBm
     - +8.64 dBm (ss_cold)
     - extracted, ip3, missed
   * - nf_ssb
     - SSB noise figure, estimate from .noise with the quad frozen, stretch
       goal
     - <= 20 dB
     - 15.8 dB
     - 15.9 dB (ss_cold)
     - extracted, noise

The project adds the rows below for the driving stage's window, the
headroom of the core and the model.

.. list-table::
   :header-rows: 1
   :widths: 22 28 12 12 26

   * - Row
     - Conditions
     - Limit
     - tt
     - Worst (corner), source
   * - rfcm_window_gain
     - gain at RF common mode 1.05 and 1.15 V
     - >= 0 dB
     - +3.74 dB
     - +2.93 dB (ff_hot, 1.05 V), extracted
   * - rfcm_window_iip3
     - IIP3 at RF common mode 1.05 and 1.15 V
     - >= +5 dBm
     - +9.27 dBm
     - +8.45 dBm (ss_cold, 1.15 V), extracted
   * - headroom_m1, headroom_m2
     - worst Vds - Vdsat of M1, M2 over the LO period, RF CM 1.05 to 1.15 V
     - >= 50 mV
     - 117 mV
     - 105 mV (ff_hot, 1.05 V), extracted
   * - headroom_m7
     - as above, tail M7
     - >= 50 mV
     - 108 mV
     - 92 mV (ss_cold, 1.05 V), extracted
   * - lo_feedthrough_offset
     - LO feedthrough with +1 mV and -1 mV of driver offset, 60 samples
     - <= -30 dBc
     - -39.6 dBc
     - -36.2 dBc (ff_hot), extracted
   * - offset_sigma
     - sigma of the input offset that the quad switches, 60 samples
     - <= 1.33 mV
     - 1.01 mV
     - 1.02 mV (ss_cold), extracted
   * - model_iip3
     - model IIP3, two -15 dBm tones
     - >= +5 dBm
     - +9.10 dBm
     - +8.38 dBm (ss_cold), model
   * - model_iip3_m15, model_iip3_m10
     - model IIP3 minus the transistors', -15 and -10 dBm tones
     - -1 to +1 dB
     - -0.27, -0.13 dB
     - -0.29 dB (ff_hot, -15 dBm), model against extracted
   * - model_if50, model_if200
     - model gain at IF 50 and 200 MHz against 100 MHz, minus the
       transistors'
     - -0.3 to +0.3 dB
     - -0.00, -0.04 dB
     - -0.08 dB (ss_cold, 200 MHz), model against extracted

The gain at IF 50, 100 and 200 MHz with the LO at 1.3 GHz (bench ifband,
extracted) is +4.01, +3.76 and +2.78 dB at tt, +4.60, +4.31 and +3.09 dB at
ss_cold, and +3.18, +2.97 and +2.19 dB at ff_hot. The project aims at 1 dB
or less between 200 and 100 MHz, which is missed by 0.22 dB at ss_cold
(section 12).

5. Power
========

The supply current and power of the whole IP at each corner, from bench
power (extracted), are given below. The specification limits the power at
tt only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current
     - Power
   * - tt
     - 23.4 mA
     - 42.2 mW
   * - ss_cold
     - 19.5 mA
     - 33.3 mW
   * - ff_hot
     - 28.6 mA
     - 54.0 mW

The LO buffer's reference current scales with 1/(mu R^2), to about 0.7 of
its tt value at ss_cold and 1.5 at ff_hot. The core's and the IF buffer's
come from a threshold-referenced loop and hold within 5% of tt (section
6.3). Each block mirrors its own input. The design currents of the blocks
at tt are listed below.

.. list-table::
   :header-rows: 1

   * - Block
     - Branches
     - Current at tt
   * - bias_ref
     - beta multiplier with cascode bias and one output, threshold-referenced
       loop with two outputs, two start-ups
     - 0.4 mA
   * - lo_buffer
     - four CML stages, output stage 8.0 mA, CM loop
     - about 10 mA
   * - mixer_core
     - 4.3 mA tail (1.9 mA in RL, 2.4 mA from the bleed sources)
     - 4.3 mA
   * - if_buffer
     - two followers
     - 9.0 mA

6. Operation
============

6.1 Signal path
---------------

The RF input is DC-coupled. Two 200 ohm resistors in parallel (Rg, 100 ohm)
feed each gate of the gm pair, and a shunt Rsh of 1.6 kohm between the gates
forms the attenuator with them. The gm pair M1 M2 (nfet_01v8_lvt, W 200 L 0.5)
carries 2.15 mA per side through 50 ohm source resistors to a common 4.3 mA
tail of three devices. The quad M3 to M6 (W 150 L 0.35) switches the pair's
current between the two 500 ohm loads, and PMOS bleed sources (L 0.35) feed
1.18 mA into each load node, so the quad carries the whole 2.15 mA while RL
carries 0.97 mA.

The IF buffer's input is a unity-gain Sallen-Key low-pass. An 840 ohm
resistor leads from each load node to its follower's gate, and a 1 pF
capacitor CK feeds the follower output back to the load node. At the IF the
gate follows and CK loads the node by only a fifth of its value, while at the
LO and the sum products it loads the node fully. The response from the load
nodes to the IF pins loses 0.28 dB at 100 MHz and rejects the LO at 0.9 GHz
by 20.0 dB against 100 MHz at tt (15.1 dB at ff_hot, bench iffilter). The
NMOS source followers of 4.5 mA sit in isolated p-wells with their bodies on
their sources, which gives them a gain of 0.79 into the 200 ohm load.

6.2 LO path
-----------

The LO pins see an on-chip 100 ohm termination and 0.8 pF coupling capacitors.
Four CML stages limit the LO, and the last stage drives the quad gates
directly. The output stage's tail is 2.4 mA fixed and the rest set by the
loop. Its common mode is held by that loop at the RF common mode plus
0.27 V, which the core brings out as the midpoint of Rsh (RFCM), so the gm
pair keeps its drain headroom across the accepted RF common-mode window.

6.3 Bias
--------

bias_ref holds two self-biased references, each with its own start-up
branch. A beta multiplier with a res_high_po resistor gives the LO buffer
50 uA, whose scaling with 1/(mu R) keeps the limiting stages' gains, set by
gm R, over the corners. A threshold-referenced loop, which puts Vgs of a wide
nfet_01v8 across a res_high_po resistor, gives the core 53.75 uA and the IF
buffer 50 uA. Its threshold rises at ss and at cold as the resistor does, so
its current stays within 5% of tt at ss_cold and ff_hot, where the beta
multiplier's moves from 0.7 to 1.5 of it (bench startup, schematic: 51.7,
53.7 and 55.9 uA into the core, 35.4, 49.8 and 75.2 uA into the LO buffer at
ss_cold, tt and ff_hot). The core's linearity and the
follower's current then hold at the slow cold corner, where the beta
multiplier had cost the IIP3 2 dB (design notes, section 4.6). Each block
mirrors its own currents from its input.

7. Gain control
===============

Gain control is the specification's later work. GAIN[1:0] is decoded in the
logic block into a thermometer of three leg enables, which are meant to
close three shunt legs between the gates of the gm pair and lower the gain
by 3 dB a code. The decoder is built and routed, and the bank is not in this
release, so every code gives the gain of code 0. The decoder's outputs are
given below.

.. list-table::
   :header-rows: 1

   * - TEST_EN
     - GAIN[1:0]
     - LEG_C, LEG_B, LEG_A
     - Gain asked for
   * - 0
     - 0
     - 0 0 0
     - code 0, the gain of section 4
   * - 0
     - 1
     - 0 0 1
     - 3 dB below code 0
   * - 0
     - 2
     - 0 1 1
     - 6 dB below code 0
   * - 0
     - 3
     - 1 1 1
     - 9 dB below code 0
   * - 1
     - any
     - 0 0 0
     - code 0, so that test mode compares with the gain of code 0

The decoder has no flip-flop, because in normal operation the logic block is
held in reset and has no clock. Its testbench (tb/gain_decoder_tb.sv) checks
every code with TEST_EN low and TEST_CLK stopped, and every code on every
step of a running test sequence (rows decoder_bench and decoder_checks, RTL).

A bank of three AC-coupled legs with NMOS switches at VSS was sized against
the extracted core's gain at 1.4 GHz and drawn (design notes, section 7).
It gave steps of -2.90, -5.84 and -8.81 dB at tt (extracted), but its open
legs cost code 0 about 0.4 dB at 1.0 GHz and nothing at DC, which took the
test-mode difference at ss, 85 C and 1.71 V to +1.57 dB against the 1.5 dB
of row test_gain. A bank with about half the open capacitance a gate is
needed before gain control can be offered.

8. Test mode
============

While TEST_EN is low the sequencer holds its registers in reset, LO_SEL is
low and the LO pins drive the quad. After TEST_EN rises, two flip-flops on
TEST_CLK release the reset, and on the third rising edge LO_SEL rises and the
sequence below starts. It repeats while TEST_EN stays high. When TEST_EN
falls, LO_SEL, TEST_P and TEST_N return to 0 at once, with or without
TEST_CLK. The gain decoder holds code 0 while TEST_EN is high, whatever
GAIN holds, because the test-mode gain is compared with the conversion gain
of code 0.

The sequence of states is given in the table below, one step a TEST_CLK
period.

.. list-table::
   :header-rows: 1

   * - Steps
     - TEST_P
     - TEST_N
     - Quad
   * - 0 to 3
     - 1
     - 1
     - HOLD, LO buffer idle and balanced
   * - 4 to 7
     - 1
     - 0
     - POS, LOB_P high
   * - 8 to 11
     - 0
     - 1
     - NEG, LOB_N high

With a DC differential input the IF output is a square wave. The test program
applies +40 mV and then -40 mV and takes the test-mode gain as (2/pi) times
the difference of the two amplitudes over 80 mV, where each amplitude is half
of POS minus NEG read over the last half of each plateau. The difference
cancels the input offset. Every state lasts 400 ns at every corner.

The expected figures, from bench test (extracted, sequencer in co-simulation),
are listed below. A part whose test-mode gain lies more than 1.5 dB from its
conversion gain at 1.0 GHz fails the specification's row test_gain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Test-mode gain
     - Conversion gain at 1.0 GHz
     - Difference
   * - tt
     - +5.08 dB
     - +4.21 dB
     - +0.86 dB
   * - ss_cold
     - +5.82 dB
     - +4.82 dB
     - +1.00 dB
   * - ff_hot
     - +4.14 dB
     - +3.38 dB
     - +0.76 dB

.. figure:: img/test_mode_tt.png

   Test mode at tt: the sequencer's outputs and the IF output with +40 mV at
   the RF pins (bench test, extracted).

9. Behavioural model
====================

model/mixer.va is a Verilog-A model of mixer_top for OpenVAF, continuous in
time. It has the pins RF_P, RF_N, LO_P, LO_N, IF_P and IF_N, a terminal
for the core's differential load-node voltage, and VSS, and
model/mixer_top_model.spice places it in the place of mixer_top. Its
equations follow the signal: input resistance rin, gate attenuator att, RF
pole frf, transconductor gm1 v - gm3 v^3, LO stage lo_amp tanh(lo_gain
v_LO / lo_amp), quad tanh(v_LOB / vsw), load current limit
i / (1 + (i / ilim)^4)^(1/4), the ladder of the load node (g1, c1), the IF
filter (r2, c2) and the Sallen-Key capacitor ck, and the follower
a1 v + a3 v^3 driving the pins through go with the sink limit isink.
Voltages are differential and currents are the signal current of one side.
The model holds no offset, mismatch, noise, test mode, supply or RF common
mode.

The bench model (``signoff sim signoff/mixer.toml model --corner C``, or
``make model`` for the three corners) fits the parameters at the corner from
block runs of the transistors (design notes, section 6.1) and writes the card
mixer_fit.spice. The fitted parameters are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - rin (ohm)
     - 1796
     - 1993
     - 1591
   * - att
     - 0.889
     - 0.888
     - 0.889
   * - frf (GHz)
     - 3.53
     - 3.43
     - 3.66
   * - gm1 (mS)
     - 4.62
     - 4.48
     - 4.76
   * - gm3 (mA/V3)
     - 3.71
     - 3.93
     - 4.00
   * - lo_gain
     - 3.36
     - 2.19
     - 4.64
   * - lo_amp (mV)
     - 696
     - 556
     - 841
   * - vsw (mV)
     - 195
     - 170
     - 225
   * - ilim (mA)
     - 2.11
     - 2.13
     - 1.93
   * - g1 (mS)
     - 1.15
     - 1.03
     - 1.31
   * - c1 (fF)
     - 274
     - 259
     - 290
   * - r2 (ohm), design value
     - 1680
     - 1680
     - 1680
   * - c2 (fF)
     - 135
     - 151
     - 120
   * - ck (fF)
     - 569
     - 657
     - 485
   * - a1
     - 0.972
     - 0.971
     - 0.972
   * - a3 (1/V2)
     - -0.005
     - -0.015
     - -0.005
   * - go (mS)
     - 21.8
     - 23.1
     - 20.5
   * - isink (mA)
     - 5.25
     - 4.90
     - 5.85
   * - vcm (mV)
     - 657
     - 495
     - 822

The model against the transistors, from the same bench, is given below. The
transistor figures come from the project's decks main, ip3 and ifband, rerun
by the bench at the corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt model / transistors
     - ss_cold model / transistors
     - ff_hot model / transistors
   * - gain at 1.4 GHz
     - +4.06 / +3.76 dB
     - +4.65 / +4.31 dB
     - +3.20 / +2.97 dB
   * - IIP3, -15 dBm tones
     - +9.10 / +9.37 dBm
     - +8.38 / +8.64 dBm
     - +9.01 / +9.31 dBm
   * - IIP3, -10 dBm tones
     - +8.49 / +8.62 dBm
     - +7.99 / +8.03 dBm
     - +8.13 / +8.18 dBm
   * - gain at IF 50 MHz against 100 MHz
     - +0.25 / +0.25 dB
     - +0.29 / +0.29 dB
     - +0.21 / +0.21 dB
   * - gain at IF 200 MHz against 100 MHz
     - -1.03 / -0.99 dB
     - -1.31 / -1.23 dB
     - -0.80 / -0.78 dB

The sweeps of ``make sweeps`` (model/sweep.py) run the fitted model at each
corner and are recorded in model/iip3_vs_level.csv, model/if_band.csv and
model/rf_band.csv, with any point that failed (none in this release).
Section 9 draws them. The model's IIP3 keeps the 3:1 slope of its third-order
products up to about -20 dBm and falls by 1.6 dB at tt from there to -5 dBm.
Across RF the model's gain falls by 0.7 dB from 1.0 to 1.8 GHz at tt where
the transistors' falls by 1.0 dB (bench band), because its RF pole is fitted
with the LO held and misses the loss at the switching quad's common-source
node.

10. Typical curves
==================

The curves below were drawn by ``make plots`` (tools/plot_datasheet.py)
from the sweep records of section 9 and the runs of ``make test``. The
caption of each names its source.

.. figure:: img/gain_vs_rf.png

   Conversion gain against RF frequency at IF 100 MHz: model lines and
   transistor points of bench band (extracted).

.. figure:: img/if_band.png

   Conversion gain across the IF band: model lines at LO 1.3 GHz for the
   three corners and at LO 0.95 and 1.6 GHz at tt, and transistor points of
   bench ifband (extracted).

.. figure:: img/iip3_vs_level.png

   IF tone and third-order product against the level of each of two tones
   at 1.38 and 1.42 GHz (model), and the IIP3 read from them, with the
   transistors' IIP3 at -15 and -10 dBm from bench model (extracted).

.. figure:: img/lo_feedthrough.png

   LO feedthrough over the 60 mismatch samples of each corner (row
   lo_feedthrough, bench feed, extracted).

.. figure:: img/main_tt.png

   Conversion of 1.4 GHz at -15 dBm with the LO at 1.3 GHz at tt (bench
   main, extracted).

11. Layout
==========

The core is drawn by layout/mixer_core.tcl from the PDK's Magic device
generators and measures 140.7 um by 116.3 um (16,420 um2). The gm pair and
the quad each have a dummy at both ends of their rows. Its DRC is clean
with the KLayout deck and Magic's full rules, and its LVS against
cells/mixer_core.spice matches (signoff/mixer_core.toml). Magic extracts
1,977 fF of wiring capacitance, and no wire resistance. The LO buffer, the IF
buffer and the reference are not drawn. The logic block is placed and routed
by the stock OpenROAD flow on a 60 um by 60 um die with no route violation
and positive slack at the slow and fast Liberty corners with a 5% derate
(README, section 2).

.. figure:: img/mixer_core_layout.png

   The drawn core (``make layout``, tools/plot_layout.py).

12. Limitations
===============

Gain control is not available in this release: GAIN[1:0] is decoded, but
the attenuator bank is not in the core (section 7). The noise figure is an
estimate from .noise with the quad frozen in the POS state through the test
pins, plus 3.92 dB for the folding of white noise by a square-wave LO,
because ngspice has no periodic noise analysis. The IIP3 stretch goal of
+10 dBm is missed at every corner (+8.64 dBm at ss_cold). The gain at IF
200 MHz is 1.22 dB below the gain at 100 MHz at ss_cold, against the
project's aim of 1 dB. The extraction of the core holds capacitance only,
so the drop along the tail strap is not simulated. The behavioural model
follows the transistors at the figures of section 9 only, and holds no
offset, feedthrough or noise.
