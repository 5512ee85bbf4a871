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
takes 42.6 mW at the typical corner. GAIN[1:0] lowers the gain in three
steps of 3 dB.

The IP holds six blocks: a resistively degenerated Gilbert cell with a
switched attenuator bank at its gates (mixer_core, drawn), a limiting LO
buffer with an output common-mode loop (lo_buffer), a source-follower IF
buffer with a Sallen-Key input (if_buffer), a self-biased reference
(bias_ref), the bank's replica bias and switch drivers (bank_bias) and a
logic block (mixer_logic, synthesised) that holds the test sequencer and the
gain decoder. A Verilog-A model of the whole circuit, fitted at each corner,
carries the long sweeps.

.. code-block:: text

                     +-------------------- mixer_core (drawn) --------------------+
    RF_P/RF_N ------>| Rg, Rsh -> gm pair M1 M2 -> quad M3..M6 -> RL, bleed M9 M10 |--+
                     | legs A B C Rs, tail M7        ^                             |  |
                     +-------------------------------|-----------------------------+  |
                          | RFCM                     | LOB_P/N                        v
                          v                          |              if_buffer: Sallen-Key input,
    LO_P/LO_N ------> lo_buffer: 100 ohm, AC coupling, mux, 4 CML stages, CM loop   followers --> IF_P/IF_N
                          ^
    LO_SEL, TEST_P, TEST_N <-- mixer_logic (test_seq) <-- TEST_EN, TEST_CLK
    legs A B C <-- bank_bias <-- LEG_ON_A..C <-- mixer_logic (gain_decoder) <-- GAIN[1:0], TEST_EN
    bias_ref: beta multiplier --> 50 uA to lo_buffer
              threshold-referenced loop --> 53.75 uA to mixer_core, 50 uA to if_buffer and bank_bias

Every figure in this datasheet is simulated. Each names its source: the
extracted layouts of the core, the LO buffer and the IF buffer with the
reference and the bank's bias on their schematics (extracted), a block
alone on its schematic (schematic), the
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
     - 1.71 to 1.89 V, 23.7 mA at tt (section 5)
   * - RF_P, RF_N
     - input
     - DC-coupled. The driving stage sets the common mode, 1.10 V nominal,
       accepted from 1.05 to 1.15 V, and must hold its differential DC
       offset within 1 mV. Source 20 ohm differential. Input resistance
       0.65 kohm differential at DC in every code (0.57 kohm at ff_hot,
       0.73 kohm at ss_cold, fitted by the model bench); at 1.4 GHz see
       section 7
   * - LO_P, LO_N
     - input
     - 0 dBm from 100 ohm differential into the on-chip 102 ohm termination,
       AC-coupled inside
   * - IF_P, IF_N
     - output
     - 0.66 V DC (0.50 V at ss_cold, 0.82 V at ff_hot, bench power,
       extracted). Load 200 ohm differential and 0.3 pF from each pin to VSS
   * - LO_SEL, TEST_P, TEST_N
     - input
     - CMOS from test_seq. LO_SEL high hands the quad to TEST_P and TEST_N
   * - LEG_ON_A, LEG_ON_B, LEG_ON_C
     - input
     - CMOS from gain_decoder, high closes a leg of the attenuator bank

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
   * - LEG_ON_A, LEG_ON_B, LEG_ON_C
     - output
     - thermometer of GAIN for the attenuator legs, all low while TEST_EN
       is high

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
the three corners, from the clean-clone CI run of commit ea70c2b, in which
``signoff run signoff/mixer.toml`` passed 51 of 51 spec items. The same rows also run
at two crossing corners of the configuration, ff_rc_high_1v71 (ff, 1.71 V,
85 C, passives high) and ss_rc_low_1v89 (ss, 1.89 V, -20 C, passives low),
and the crossing figure is given after the semicolon where it is lower. The
conditions are those of section 3, with RF at 1.4 GHz and -15 dBm, LO at
1.3 GHz and 0 dBm, and an RF common mode of 1.10 V, unless noted.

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
     - +2.27 dB
     - +1.50 dB (ff_hot); +0.97 dB (ff_rc_high_1v71)
     - extracted, band
   * - iip3
     - two -15 dBm tones at 1.38 and 1.42 GHz
     - >= +5 dBm
     - +10.86 dBm
     - +10.19 dBm (ss_cold); +9.59 dBm (ff_rc_high_1v71)
     - extracted, ip3
   * - flatness
     - gain at 1.8 GHz minus gain at 1.0 GHz, IF 100 MHz
     - -3 to +3 dB
     - -0.90 dB
     - -1.03 dB (ss_cold); -1.25 dB (ff_rc_high_1v71)
     - extracted, band
   * - lo_feedthrough
     - LO at the IF pins against the IF, 60 mismatch samples a corner
     - <= -30 dBc
     - -43.3 dBc
     - -39.6 dBc (ff_hot)
     - extracted, feed
   * - test_gain
     - test-mode gain minus conversion gain at 1.0 GHz, sequencer acting
     - -1.5 to +1.5 dB
     - +0.83 dB
     - +0.97 dB (ss_cold); +1.27 dB (ff_rc_high_1v71)
     - extracted, test
   * - power
     - whole IP converting
     - <= 44 mW at tt
     - 42.6 mW
     - tt only
     - extracted, power
   * - main_typical, main_corners
     - whole circuit converting 1.4 GHz to 100 MHz
     - >= 0 dB
     - +2.27 dB
     - +1.50 dB (ff_hot); +0.97 dB (ff_rc_high_1v71)
     - extracted, main
   * - startup
     - supply ramp until the reference is within 5% of its final current
     - <= 5 us
     - 0.41 us
     - 0.69 us (ss_cold)
     - schematic, startup
   * - lo_cm_stability
     - phase margin of the LO buffer's common-mode loop
     - >= 60 deg
     - 86.3 deg
     - 86.3 deg (tt)
     - extracted, cmloop
   * - model_gain
     - model gain at 1.4 GHz minus the transistors'
     - -1 to +1 dB
     - +0.32 dB
     - +0.35 dB (ss_cold); +0.42 dB (ff_rc_high_1v71)
     - model against extracted, model
   * - core_iip3
     - core alone, IIP3 at its load nodes
     - >= +5 dBm
     - +11.66 dBm
     - +10.49 dBm (ff_hot)
     - extracted, core (mixer_core.toml)
   * - iip3_stretch
     - as iip3, stretch goal
     - >= +10 dBm
     - +10.86 dBm
     - +10.19 dBm (ss_cold); +9.59 dBm (ff_rc_high_1v71)
     - extracted, ip3, met at the three corners
   * - nf_ssb
     - SSB noise figure, estimate from .noise with the quad frozen, stretch
       goal
     - <= 20 dB
     - 17.7 dB
     - 17.8 dB (ss_cold); 18.4 dB (ff_rc_high_1v71)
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
     - +2.23 dB
     - +1.44 dB (ff_hot, 1.05 V); +0.87 dB (ff_rc_high_1v71, 1.15 V), extracted
   * - rfcm_window_iip3
     - IIP3 at RF common mode 1.05 and 1.15 V
     - >= +5 dBm
     - +10.78 dBm
     - +10.13 dBm (ss_cold, 1.15 V); +9.28 dBm (ff_rc_high_1v71, 1.15 V), extracted
   * - headroom_m1, headroom_m2
     - worst Vds - Vdsat of M1, M2 over the LO period, RF CM 1.05 to 1.15 V
     - >= 50 mV
     - 114 mV
     - 94 mV (ff_hot, 1.05 V); 78 mV (ff_hot at 1.71 V, 1.15 V), extracted
   * - headroom_m7
     - as above, tail M7
     - >= 50 mV
     - 104 mV
     - 87 mV (ss_cold, 1.05 V); 53 mV (ss_rc_low_1v89, 1.05 V), extracted
   * - lo_feedthrough_offset
     - LO feedthrough with +1 mV and -1 mV of driver offset, 60 samples
     - <= -30 dBc
     - -40.6 dBc
     - -37.0 dBc (ff_hot), extracted
   * - offset_sigma
     - sigma of the input offset that the quad switches, 60 samples
     - <= 1.33 mV
     - 0.97 mV
     - 0.98 mV (ss_cold), extracted
   * - model_iip3
     - model IIP3, two -15 dBm tones
     - >= +5 dBm
     - +10.62 dBm
     - +9.92 dBm (ss_cold); +9.23 dBm (ff_rc_high_1v71), model
   * - model_iip3_m15, model_iip3_m10
     - model IIP3 minus the transistors', -15 and -10 dBm tones
     - -1 to +1 dB
     - -0.24, -0.14 dB
     - -0.27 dB (ss_cold, -15 dBm); -0.36 dB (ff_rc_high_1v71), model
       against extracted
   * - model_if50, model_if200
     - model gain at IF 50 and 200 MHz against 100 MHz, minus the
       transistors'
     - -0.3 to +0.3 dB
     - -0.00, -0.04 dB
     - -0.08 dB (ss_cold, 200 MHz); -0.12 dB (ff_rc_high_1v71), model
       against extracted

The gain at IF 50, 100 and 200 MHz with the LO at 1.3 GHz (bench ifband,
extracted) is +2.52, +2.27 and +1.25 dB at tt, +3.08, +2.79 and +1.52 dB at
ss_cold, and +1.70, +1.50 and +0.70 dB at ff_hot. The project aims at 1 dB
or less between 200 and 100 MHz, which is missed by 0.01 dB at tt, by
0.27 dB at ss_cold and by 0.78 dB at ff_rc_high_1v71 (section 12).

4.1 Compression
---------------

The input 1 dB compression point is the power at the pins (the tone's
differential pin voltage in 100 ohm, as for IIP3) at which the conversion
gain at 1.4 GHz has fallen 1 dB below its value at -25 dBm, with the LO at
1.3 GHz and 0 dBm. Bench p1db finds it with one transient a level (row
p1db, printed with no limit, in the same run). The table gives it beside
the small-signal gain and the IIP3 at 1.10 V, with the figures of the
release with Rsh at 800 ohm a side from the same bench on commit 17c383a
(``signoff sim``, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Input P1dB
     - IIP3
     - IIP3 - P1dB
     - Input P1dB, Rsh 800 ohm
   * - tt
     - +0.22 dBm
     - +10.86 dBm
     - 10.6 dB
     - -1.45 dBm
   * - ss_cold
     - +0.02 dBm
     - +10.19 dBm
     - 10.2 dB
     - -1.69 dBm
   * - ff_hot
     - +0.01 dBm
     - +10.82 dBm
     - 10.8 dB
     - -1.62 dBm

5. Power
========

The supply current and power of the whole IP at each corner, from bench
power (``signoff sim signoff/mixer.toml power --corner tt,ss_cold,ff_hot``
on commit ea70c2b, extracted), are given below. The specification limits the power at
tt only.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current
     - Power
   * - tt
     - 23.7 mA
     - 42.6 mW
   * - ss_cold
     - 19.7 mA
     - 33.7 mW
   * - ff_hot
     - 28.8 mA
     - 54.5 mW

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
       loop with three outputs, two start-ups
     - 0.5 mA
   * - bank_bias
     - bias mirrors, replica branch of 100 uA, two-stage amplifier, drivers
     - 0.27 mA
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

The RF input is DC-coupled. Two 150 ohm resistors in parallel (Rg, 75 ohm)
feed each gate of the gm pair, and a shunt Rsh of 500 ohm between the gates
(250 ohm a side, its midpoint RFCM) forms the attenuator with them, which
passes 0.77 of the pin voltage to the gates at DC, to which the bank adds its legs (section 7). The gm pair M1 M2 (nfet_01v8_lvt, W 200 L 0.5)
carries 2.15 mA per side through 53 ohm source resistors to a common 4.3 mA
tail of three devices. The quad M3 to M6 (W 150 L 0.35) switches the pair's
current between the two 500 ohm loads, and PMOS bleed sources (L 0.35) feed
1.18 mA into each load node, so the quad carries the whole 2.15 mA while RL
carries 0.97 mA.

The IF buffer's input is a unity-gain Sallen-Key low-pass. An 840 ohm
resistor leads from each load node to its follower's gate, and a 1 pF
capacitor CK feeds the follower output back to the load node. At the IF the
gate follows and CK loads the node by only a fifth of its value, while at the
LO and the sum products it loads the node fully. The response from the load
nodes to the IF pins loses 0.29 dB at 100 MHz and rejects the LO at 0.9 GHz
by 20.8 dB against 100 MHz at tt (17.2 dB at ff_hot; ``signoff sim
signoff/mixer.toml iffilter`` on commit ea70c2b, extracted). The
NMOS source followers of 4.5 mA sit in isolated p-wells with their bodies on
their sources, which gives them a gain of 0.79 into the 200 ohm load.

6.2 LO path
-----------

The LO pins see an on-chip 102 ohm termination and 0.8 pF coupling capacitors.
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
buffer and bank_bias 50 uA each. Its threshold rises at ss and at cold as the resistor does, so
its current stays within 5% of tt at ss_cold and ff_hot, where the beta
multiplier's moves from 0.7 to 1.5 of it (bench startup, schematic: 51.7,
53.7 and 55.9 uA into the core, 35.4, 49.8 and 75.2 uA into the LO buffer at
ss_cold, tt and ff_hot). The core's linearity and the
follower's current then hold at the slow cold corner, where the beta
multiplier had cost the IIP3 2 dB (design notes, section 4.6). Each block
mirrors its own currents from its input.

7. Gain control
===============

GAIN[1:0] lowers the conversion gain by 3 dB for each step of its code. The
gain decoder in the logic block turns the code into a thermometer of three
leg enables, and bank_bias drives the switches of three shunt legs between
the gates of the gm pair. Each leg is a stacked MIM (a MIM2 on a MIM1) on
each gate that AC-couples an NMOS switch, whose terminals a 50 kohm hold
keeps at VSS. A closed switch's gate sits at VON, which a replica loop in
bank_bias sets so that a switch finger of the same width and length has the
resistance of a res_high_po copy, so the steps follow Rg over the corners.
Test mode always runs in code 0.

.. list-table::
   :header-rows: 1

   * - TEST_EN
     - GAIN[1:0]
     - LEG_ON_C, LEG_ON_B, LEG_ON_A
     - Gain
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
step of a running test sequence (rows decoder_bench and decoder_checks,
RTL). A code change takes effect during conversion: the IF is within
0.02 dB of its final amplitude 100 ns after a change from code 0 to 3 or
from 3 to 0 (rows settle_0_to_3 and settle_3_to_0, extracted, bench
settle), and the replica loop has 73.3 degrees of phase margin or more (row
bank_loop_stability, bench bankloop).

A tuner raises its RF level as it lowers the gain, so the figures of code k
are taken with the tones raised by 3k dB. The table gives them at tt and at
the worst of ss_cold and ff_hot, with GAIN driven through the logic block's
RTL in d_cosim (extracted). The IIP3 of codes 1 to 3 is from the
clean-clone CI run of commit cb7860c, in which bench ip3codes reads its
window after the legs settle (design notes, section 7.9), and the other
figures from that of commit ea70c2b. The gain of codes 1 to 3 is the gain
of code 0 plus the step of rows step_code1 to step_code3 (bench codes, the
mean of the two ends of the RF common-mode window). The noise figure is the
estimate of row nf_codes in the run of commit ea70c2b (bench noise,
extracted core, quad frozen, leg enables tied as the decoder sets them),
which reads the gate network at 1.4 GHz and the rest of the chain at the IF; row nf_ssb reads code 0 wholly
at 100 MHz and gives 0.7 to 0.8 dB less (section 12). The noise figure is referred
to a 100 ohm source, whose divider with the falling input impedance takes
1.8 dB more in code 3 than in code 0 (by hand, from the input impedances
in the table), so it rises by more than the step. The input impedance is
differential at 1.4 GHz, from the model bench's fitting runs
(benches/model_att.sp, extracted, LO held); at DC it is 0.65 kohm in every
code.

.. list-table::
   :header-rows: 1
   :widths: 6 19 19 21 17 18

   * - Code
     - Step at 1.4 GHz, tt (range)
     - Gain at 1.4 GHz, tt (worst)
     - IIP3, tones at -15 + 3k dBm, tt (worst); limit
     - NF estimate, tt (worst)
     - Input impedance at 1.4 GHz, tt
   * - 0
     - 0 dB
     - +2.27 dB (+1.50 dB, ff_hot)
     - +10.86 dBm (+10.19 dBm, ss_cold); +5 dBm
     - 18.5 dB (18.6 dB, ss_cold)
     - 328 - j232 ohm
   * - 1
     - -2.99 dB (-3.11 to -2.85 dB)
     - -0.72 dB (-1.36 dB, ff_hot)
     - +18.66 dBm (+16.98 dBm, ss_cold); +8 dBm
     - 22.1 dB (22.3 dB, ss_cold)
     - 273 - j82 ohm
   * - 2
     - -5.97 dB (-6.20 to -5.73 dB)
     - -3.70 dB (-4.24 dB, ff_hot)
     - +20.84 dBm (+19.05 dBm, ss_cold); +11 dBm
     - 25.6 dB (25.8 dB, ss_cold)
     - 227 - j38 ohm
   * - 3
     - -8.96 dB (-9.28 to -8.65 dB)
     - -6.70 dB (-7.15 dB, ff_hot)
     - +20.81 dBm (+19.82 dBm, ss_cold); +14 dBm
     - 28.9 dB (29.1 dB, ss_cold)
     - 200 - j21 ohm

The gain at 1.8 GHz against 1.0 GHz is -0.92, -0.92 and -0.93 dB in codes 1
to 3 at tt and -1.07 dB at worst (ff_hot, code 3; row flatness_codes, bench
bandcodes), and the LO feedthrough in code 3 with the RF at -6 dBm is
-44.6 dBc at worst over 60 mismatch samples at tt (row
lo_feedthrough_code3, bench feedcodes). With GAIN held at 3, test mode reads
+0.83 dB at tt and +0.97 dB at ss_cold against the conversion gain of code 0
(row test_gain_gain3). Every code reads above code 0's IIP3 plus 3k dB, by
0.6 dB (ss_cold, code 3) to 7.8 dB (ff_hot, code 2), because the switches'
own third-order product cancels part of the core's: with fixed resistors in
place of the closed switches every code reads code 0's figure within 0.3 dB
at tt and ss_cold (design notes, section 7.9; not run at ff_hot).

The open bank costs code 0 0.10, 0.16 and 0.24 dB at 1.0, 1.4 and 1.8 GHz at
tt, and 0.12, 0.21 and 0.30 dB at ss, 85 C and 1.71 V, from band runs with
and without the bank's devices (``signoff sim`` on copies of commit 47aa687,
design notes, section 7.9). The curves of
gain and IIP3 against the code are in section 10.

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

The expected figures, from bench test in the clean-clone CI run of commit
ea70c2b (extracted, the logic block in co-simulation), are listed below. They are the same with GAIN held at 3
(row test_gain_gain3). A part whose test-mode gain lies more than 1.5 dB from its
conversion gain at 1.0 GHz fails the specification's row test_gain.

.. list-table::
   :header-rows: 1

   * - Corner
     - Test-mode gain
     - Conversion gain at 1.0 GHz
     - Difference
   * - tt
     - +3.50 dB
     - +2.67 dB
     - +0.83 dB
   * - ss_cold
     - +4.22 dB
     - +3.25 dB
     - +0.97 dB
   * - ff_hot
     - +2.59 dB
     - +1.86 dB
     - +0.73 dB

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
mixer_fit.spice. The fitted parameters of the clean-clone CI run of commit
ea70c2b, with the core and both buffers extracted, are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - rin (ohm)
     - 652
     - 727
     - 575
   * - att
     - 0.767
     - 0.767
     - 0.767
   * - step1, step2, step3 (code k against code 0)
     - 0.708, 0.501, 0.356
     - 0.697, 0.488, 0.343
     - 0.719, 0.516, 0.369
   * - frf (GHz)
     - 3.99
     - 3.83
     - 4.19
   * - gm1 (mS)
     - 4.47
     - 4.32
     - 4.61
   * - gm3 (mA/V3)
     - 3.49
     - 3.61
     - 3.77
   * - lo_gain
     - 2.94
     - 1.94
     - 4.05
   * - lo_amp (mV)
     - 716
     - 581
     - 854
   * - vsw (mV)
     - 194
     - 170
     - 224
   * - ilim (mA)
     - 2.33
     - 2.36
     - 2.04
   * - g1 (mS)
     - 1.15
     - 1.03
     - 1.31
   * - c1 (fF)
     - 277
     - 263
     - 293
   * - r2 (ohm), design value
     - 1680
     - 1680
     - 1680
   * - c2 (fF)
     - 139
     - 155
     - 124
   * - ck (fF)
     - 589
     - 675
     - 505
   * - a1
     - 0.972
     - 0.971
     - 0.972
   * - a3 (1/V2)
     - -0.005
     - -0.010
     - -0.005
   * - go (mS)
     - 21.8
     - 23.1
     - 20.5
   * - isink (mA)
     - 5.30
     - 4.65
     - 5.85
   * - vcm (mV)
     - 660
     - 498
     - 824

The model against the transistors, from the same bench, is given below. The
transistor figures come from the project's decks main, codes (code 3, GAIN
through the logic block in d_cosim), ip3 and ifband, rerun by the bench at
the corner. The model takes the GAIN code as the parameter code of its card,
and its steps step1 to step3 are fitted from the gate's attenuation at
1.4 GHz in each code, LO held (benches/model_att.sp).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt model / transistors
     - ss_cold model / transistors
     - ff_hot model / transistors
   * - gain at 1.4 GHz
     - +2.59 / +2.27 dB
     - +3.14 / +2.79 dB
     - +1.77 / +1.50 dB
   * - gain at 1.4 GHz in code 3
     - -6.37 / -6.68 dB
     - -6.12 / -6.47 dB
     - -6.88 / -7.14 dB
   * - IIP3, -15 dBm tones
     - +10.62 / +10.86 dBm
     - +9.92 / +10.19 dBm
     - +10.58 / +10.82 dBm
   * - IIP3, -10 dBm tones
     - +10.29 / +10.44 dBm
     - +9.70 / +9.84 dBm
     - +9.99 / +10.08 dBm
   * - gain at IF 50 MHz against 100 MHz
     - +0.25 / +0.25 dB
     - +0.30 / +0.29 dB
     - +0.20 / +0.21 dB
   * - gain at IF 200 MHz against 100 MHz
     - -1.05 / -1.01 dB
     - -1.35 / -1.27 dB
     - -0.82 / -0.80 dB

The sweeps of ``make sweeps`` (model/sweep.py) run the fitted model at each
corner and are recorded in model/iip3_vs_level.csv,
model/iip3_vs_level_code3.csv (code 3, tones 9 dB higher), model/if_band.csv
and model/rf_band.csv, with any point that failed (none in this release).
Section 10 draws the first three. In code 3 the model's IIP3 with tones at
-6 dBm is +19.61 dBm at tt against the transistors' +20.81 dBm (bench
ip3codes), so the code-3 record lies about 1.2 dB below the transistors.
The model has no switch in its legs, and the switches' own third-order
product raises the transistors' code 3 IIP3 (design notes, section 7.9);
the model is compared with them in code 3 only on its gain (row
model_gain_code3). The model's IIP3 keeps the 3:1 slope of its third-order
products up to about -20 dBm and falls by 1.1 dB at tt from there to -5 dBm.
Across RF the model's gain falls by 0.5 dB from 1.0 to 1.8 GHz at tt where
the transistors' falls by 0.9 dB (bench band), because its RF pole is fitted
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

.. figure:: img/gain_iip3_vs_code.png

   Conversion gain at 1.4 GHz, IIP3 and the SSB noise figure estimate
   against the GAIN code at the three corners, with the IIP3 limit of
   +5 + 3k dBm (rows gain, step_code1 to step_code3, iip3 and iip3_codes,
   extracted, GAIN through the logic block in d_cosim; row nf_codes,
   extracted, .noise with the quad frozen and the leg enables tied).

11. Layout
==========

The core, the LO buffer and the IF buffer are drawn by Magic scripts from
the PDK's device generators (layout/mixer_core.tcl, layout/lo_buffer.tcl
and layout/if_buffer.tcl, with shared procedures in layout/common.tcl), and
every row of section 4 simulates their extractions, which hold capacitance
only. The reference and the bank's bias are not drawn yet, and the wires
between blocks are estimates. Each drawn block has DRC clean with the
KLayout deck and Magic's full rules, and LVS matching its schematic, in a
sign-off configuration of its own. The sizes, and the area and extracted
wiring capacitance that signoff measured in the clean-clone CI run of
commit ea70c2b, are given below.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
     - Wiring
   * - mixer_core
     - 171.7 um by 230.8 um
     - 39,721 um2
     - 3,128 fF
   * - lo_buffer
     - 53.45 um by 236.94 um
     - 12,617 um2
     - 965 fF
   * - if_buffer
     - 83.30 um by 76.30 um
     - 6,396 um2
     - 885 fF with the well junctions

The core's gm pair and quad each have a dummy at both ends of their rows.
The attenuator bank sits above the core's rows: a row for each leg with its
switch and holds on the axis and its stacked MIMs outwards, the P half
mirrored into the N half. The LO buffer's CML pairs are interdigitated with
dummies, and its output pair and loads are mirrored about the axis where
LOB_P and LOB_N leave toward the core. The IF buffer's followers sit in two
isolated p-wells over one deep n-well, and the p-well junctions that Magic
does not extract are added from the PDK's models at the drawn area,
perimeter and bias. The logic block is placed and routed by the stock
OpenROAD flow on a 60 um by 60 um die with no route violation and positive
slack at the slow and fast Liberty corners with a 5% derate (README,
section 2).

.. figure:: img/mixer_core_layout.png

   The drawn core (``make layout``, tools/plot_layout.py).

.. figure:: img/lo_buffer_layout.png

   The drawn LO buffer (``make layout``, tools/plot_layout.py).

.. figure:: img/if_buffer_layout.png

   The drawn IF buffer (``make layout``, tools/plot_layout.py).

12. Limitations
===============

The noise figure is an estimate from .noise with the quad frozen in the POS
state through the test pins, plus 3.92 dB for the folding of white noise by
a square-wave LO, because ngspice has no periodic noise analysis. The
estimate of each code (row nf_codes) reads the gate network at 1.4 GHz and
takes the rest of the chain as one noise voltage at the gates, read at
100 MHz (design notes, section 7.8). The IIP3 stretch goal of
+10 dBm is met at tt, ss_cold and ff_hot at both ends of the RF common-mode
window (worst +10.13 dBm, ss_cold at 1.15 V), but not at every crossing of
the specification's ranges: at ff, 1.71 V, 85 C with the passives high it
is +9.59 dBm at 1.10 V and +9.28 dBm at 1.15 V, and five other crossings
read +9.60 to +9.96 dBm, which the project lists as an aim (README,
section 5). The gain at IF 200 MHz is 1.01 dB below the gain at 100 MHz at
tt, 1.27 dB below it at ss_cold and 1.78 dB below it at ff, 1.71 V, 85 C
with the passives high, against the project's aim of 1 dB. The open
attenuator bank costs code 0 0.10 to 0.24 dB over the RF band at tt, and
the test-mode difference at ss, 85 C and 1.71 V is +1.30 dB, within the
1.5 dB limit. The extractions hold capacitance only, so the drop along the
tail strap is not simulated, and the reference, the bank's bias and the
wires between blocks are not drawn. The behavioural model
follows the transistors at the figures of section 9 only, and holds no
offset, feedthrough or noise.
