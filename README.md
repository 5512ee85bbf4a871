# arrow-mixer

arrow-mixer is hard IP for the second conversion of a cable-modem tuner: a
wide-band, high-linearity down-conversion mixer on SKY130 with 1.8 V MOS
devices. RF from 1.0 to 1.8 GHz is mixed with an LO from 0.9 to 1.7 GHz to an
IF of 100 MHz (band 50 to 200 MHz), from a 1.71 to 1.89 V supply at -20 to
85 C. The core is a resistively degenerated Gilbert cell, in which series gate
resistors and source resistors take the place of LC matching and degeneration.
A limiting LO buffer, a source-follower IF buffer, a self-biased reference and
a SystemVerilog logic block (test sequencer and gain decoder) complete the IP.

Every analog block is on transistors. The core (mixer_core), the LO buffer
and the IF buffer are drawn in Magic and pass DRC and LVS, and every
whole-circuit row simulates their extracted layouts with the reference and
the bank's bias on their schematics. The
logic block is placed and routed by the stock OpenROAD flow for sky130hd. A
Verilog-A model of the whole circuit, fitted at each corner from block runs,
carries the IP3-against-level and IF-band sweeps. A switched attenuator
bank in the core, the specification's later work, lowers the gain in steps
of 3 dB under GAIN[1:0] (section 3). All four sign-off configurations end
SIGNOFF PASS. The stretch row of +10 dBm IIP3 is met at the three corners
and missed at four crossings of the specification's ranges (section 5). The
datasheet is doc/datasheet.rst.

## 1. Block diagram

```
                 +---------------------- mixer_core (drawn) ----------------------+
RF_P/RF_N ------>| Rg, Rsh -> gm pair M1 M2 -> quad M3..M6 -> RL, bleed M9 M10     |--> OUT_P/N
                 |  bank legs A B C  Rs, tail M7 ^                                 |      |
                 +----^--------------------------|---------------------------------+      v
                      | RFCM (RF common mode)    | LOB_P/N             if_buffer: Sallen-Key input (R, CK),
                      v                          |                     followers in isolated p-wells
LO_P/LO_N ------> lo_buffer: 100 ohm, AC coupling, mux, 4 CML stages, CM loop          +--> IF_P/IF_N
                      ^                                                                     200 ohm
LO_SEL, TEST_P, TEST_N (from test_seq in mixer_logic, driven by TEST_EN and TEST_CLK)
GAIN[1:0] --> gain_decoder in mixer_logic --> LEG_ON_A..C --> bank_bias: replica loop, drivers --> legs
bias_ref: beta multiplier --> 50 uA to lo_buffer
          threshold-referenced loop --> 53.75 uA to mixer_core, 50 uA to if_buffer and to bank_bias
```

The LO buffer's output common-mode loop holds the quad gates at the RF common
mode plus 0.27 V, so the gm pair's drain follows the driving stage's common
mode. The IF buffer's input is a unity-gain Sallen-Key section: a 1 pF
capacitor CK from each follower output back to its load node loads that node
lightly at the IF and fully at the LO, which gives the LO feedthrough its
margin. The core and the IF buffer take their bias from a
threshold-referenced loop, whose current holds within 5% of tt at ss_cold
and ff_hot (bench startup, schematic), so the core's linearity no longer
falls with the beta multiplier's current at the slow cold corner. Each leg
of the attenuator bank is a stacked MIM on each gate that AC-couples an NMOS
switch at VSS, and bank_bias drives the switch gates to a level at which a
replica switch finger has the resistance of a res_high_po copy, so the
steps follow Rg over the corners.

## 2. Results

Every figure below comes from the clean-clone run of `.ci/run` on this
release (section 7, ngspice 45 with the kit's models, commit ea70c2b with
the documents of this release), whose `signoff run signoff/mixer.toml`
passed 51 of 51 spec items, unless a row names another run. The plots in
doc/img were drawn from that run by `make plots`, except
doc/img/gain_iip3_vs_code.png, drawn from the run of commit cb7860c
(section 4). mixer_core, lo_buffer and
if_buffer are simulated from their extracted layouts (Magic, capacitance
only, fingers joined by tools/merge_fingers.py, and the IF buffer's well
junctions added by tools/well_junctions.py), and bias_ref and bank_bias
from their schematics. Every row of the specification is measured in code 0. The tt column is the typical corner (1.80 V, 27 C). The worst
column is the worst of tt, ss_cold (ss, 1.71 V, -20 C, high R and C) and
ff_hot (ff, 1.89 V, 85 C, low R and C). Two crossing corners of the
configuration, ff_rc_high_1v71 (ff, 1.71 V, 85 C, high R and C) and
ss_rc_low_1v89 (ss, 1.89 V, -20 C, low R and C), carry every row of the
specification as well, and their worst figure is given where it is lower.
signoff labels these rows "met on the schematic" because two of the five
blocks are not drawn.

| Row | Figure | Limit | tt | Worst (corner) | Source | Status |
|---|---|---|---|---|---|---|
| iip3 | ip3.iip3_dbm | >= +5 dBm | +10.86 dBm | +10.19 dBm (ss_cold); +9.59 dBm (ff_rc_high_1v71) | extracted | met |
| gain | band.gain_1g4_db | >= 0 dB | +2.27 dB | +1.50 dB (ff_hot); +0.97 dB (ff_rc_high_1v71) | extracted | met |
| flatness | band.droop_db | -3 to +3 dB | -0.90 dB | -1.03 dB (ss_cold); -1.25 dB (ff_rc_high_1v71) | extracted | met |
| lo_feedthrough | feed.lo_if_dbc, 60 samples a corner | <= -30 dBc | -43.3 dBc | -39.6 dBc (ff_hot, sample 54) | extracted, mismatch | met |
| test_gain | test.delta_db | -1.5 to +1.5 dB | +0.83 dB | +0.97 dB (ss_cold); +1.27 dB (ff_rc_high_1v71) | extracted | met |
| power | power.power_mw | <= 44 mW | 42.6 mW | tt only | extracted | met |
| main_typical | main.gain_db | >= 0 dB | +2.27 dB | tt only | extracted | met |
| main_corners | main.gain_db | >= 0 dB | +2.27 dB | +1.50 dB (ff_hot); +0.97 dB (ff_rc_high_1v71) | extracted | met |
| startup | startup.settle_us | <= 5 us | 0.41 us | 0.69 us (ss_cold) | schematic (bias_ref alone) | met |
| lo_cm_stability | cmloop.phase_margin_deg | >= 60 deg | 86.3 deg | 86.3 deg (tt) | extracted | met |
| model_gain | model.gain_error_db | -1 to +1 dB | +0.32 dB | +0.35 dB (ss_cold); +0.42 dB (ff_rc_high_1v71) | model against extracted | met |
| logic_bench | seq.failures | 0 | 0 | no corners | RTL, Icarus | met |
| logic_checks | seq.checks | >= 16 | 84 | no corners | RTL, Icarus | met |
| logic_reset | seq.unknown_outputs | 0 | 0 | no corners | RTL, Icarus | met |
| route_violations | flow.route_violations | 0 | 0 | no corners | routed logic block, OpenROAD | met |
| derate | flow.derate_pct | >= 5 % | 5.0 % | no corners | routed logic block, OpenROAD | met |
| setup_slow | flow.setup_slack_slow_ns | >= 0 ns | +78.13 ns | no corners | routed logic block, OpenROAD | met |
| hold_slow | flow.hold_slack_slow_ns | >= 0 ns | +0.67 ns | no corners | routed logic block, OpenROAD | met |
| setup_fast | flow.setup_slack_fast_ns | >= 0 ns | +79.37 ns | no corners | routed logic block, OpenROAD | met |
| hold_fast | flow.hold_slack_fast_ns | >= 0 ns | +0.20 ns | no corners | routed logic block, OpenROAD | met |
| iip3_stretch (stretch) | ip3.iip3_dbm | >= +10 dBm | +10.86 dBm | +10.19 dBm (ss_cold); +9.59 dBm (ff_rc_high_1v71) | extracted | met at the three corners, missed at the crossing corner, gates nothing |
| nf_ssb (stretch) | noise.nf_ssb_db | <= 20 dB | 17.7 dB (estimate) | 17.8 dB (ss_cold); 18.4 dB (ff_rc_high_1v71) | extracted, .noise with the quad frozen | met, gates nothing |
| p1db (no limit) | p1db.p1db_dbm, input 1 dB compression, one tone at 1.4 GHz | printed | +0.22 dBm | +0.01 dBm (ff_hot) | extracted | printed, gates nothing |

Each drawn block has a configuration of its own, of kind analog, which ends
SIGNOFF PASS in the same CI run: signoff/mixer_core.toml, signoff/lo_buffer.toml
and signoff/if_buffer.toml. Each passes DRC (KLayout deck and Magic's full
rules, 0 errors) and LVS against its schematic, and has the rows below on
the block alone. core_iip3 drives the extracted core from bench sources,
biased from the reference, loaded by the extracted IF buffer and with LO
edges set from the drawn LO buffer. The LO swing floors are the schematic's
own swing less 10% (design notes, section 8.1), and the IF buffer's rows
drive it through 500 ohm from the core's load-node level.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| core_iip3 | core.iip3_dbm at the load nodes | >= +5 dBm | +11.66 dBm | +11.46 dBm | +10.49 dBm | met |
| lo_swing_tt, _ss_cold, _ff_hot | lo_swing.lob_swing_mv, differential peak to peak at LOB, 0 dBm at 1.7 GHz, quad gates as load | >= 1233, 982, 1224 mV | 1377 mV | 1106 mV | 1345 mV | met |
| ifbuf_gain | ifbuf.gain_db at 100 MHz into 200 ohm and 0.3 pF a pin | >= -2.54 dB | -2.13 dB | -2.04 dB | -2.25 dB | met |
| ifbuf_iip3 | ifbuf.iip3_dbm, two -15 dBm tones at 99 and 101 MHz | >= +20.16 dBm | +21.87 dBm | +21.10 dBm | +22.15 dBm | met |

The project adds rows of its own for the accepted RF common-mode window
(1.05 to 1.15 V), for the headroom of the gm pair and the tail, for a 1 mV DC
offset from the driving stage, for the spread of the mixer's own input offset,
and for four crossings of the specification's ranges (design notes,
section 5), and a check that the poly resistors make thermal noise. They
come from the same run, on the extracted blocks.

| Row | Figure | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|---|
| rfcm_window_gain | main.gain_db at RF CM 1.05 and 1.15 V | >= 0 dB | +2.23 dB | +1.44 dB (ff_hot, 1.05 V); +0.87 dB (ff_rc_high_1v71, 1.15 V) | met |
| rfcm_window_iip3 | ip3.iip3_dbm at RF CM 1.05 and 1.15 V | >= +5 dBm | +10.78 dBm | +10.13 dBm (ss_cold, 1.15 V); +9.28 dBm (ff_rc_high_1v71, 1.15 V) | met |
| headroom_m1, headroom_m2 | worst Vds - Vdsat of M1, M2 at RF CM 1.05, 1.10, 1.15 V | >= 50 mV | 114 mV | 94 mV (ff_hot, 1.05 V); 88 mV (ff_rc_high_1v71) | met |
| headroom_m7 | worst Vds - Vdsat of M7 at RF CM 1.05, 1.10, 1.15 V | >= 50 mV | 104 mV (1.05 V) | 87 mV (ss_cold, 1.05 V); 53 mV (ss_rc_low_1v89, 1.05 V) | met |
| lo_feedthrough_offset | feed.lo_if_dbc with +1 mV and -1 mV driver offset, 60 samples | <= -30 dBc | -40.6 dBc | -37.0 dBc (ff_hot, +1 mV, sample 54) | met |
| offset_sigma | sigma of offset.vos_mv over 60 samples, LO stopped | <= 1.33 mV | 0.97 mV | 0.98 mV (ss_cold) | met |
| headroom_m1_ff_low_supply, headroom_m2_ff_low_supply | M1, M2 at ff, 85 C, 1.71 V, RF CM 1.05 to 1.15 V | >= 50 mV | | 78 mV (RF CM 1.15 V) | met |
| test_gain_ss_hot | test.delta_db at ss, 85 C, 1.71 V | -1.5 to +1.5 dB | | +1.30 dB | met |
| iip3_ff_rc_high_low_supply | ip3.iip3_dbm at ff, 85 C, 1.71 V, passives high, RF CM 1.05 and 1.15 V | >= +5 dBm | | +9.28 dBm (1.15 V) | met |
| headroom_m7_ss_rc_low_high_supply | M7 at ss, -20 C, 1.89 V, passives low, RF CM 1.05 to 1.15 V | >= 50 mV | | 53.0 mV (1.05 V) | met |
| poly_thermal_noise | noise.poly_thermal_ratio, a res_high_po beside the IP against sqrt(4kTR) | 0.99 to 1.01 | 1.000 | 1.000 | met |
| decoder_bench | seq.decoder_failures | 0 | 0 | no corners | met |
| decoder_checks | seq.decoder_checks | >= 67 | 67 | no corners | met |

The model bench (`tools/model_bench.py`) fits the model at each corner and
compares it with the transistors, whose figures it takes from the project's
decks main, ip3 and ifband rerun at the corner (design notes, section 6).
Its project rows are below, from the same run.

| Row | Figure | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|---|
| model_gain_code3 | model.gain_code3_error_db, conversion gain in code 3 | -1 to +1 dB | +0.31 dB | +0.35 dB (ss_cold); +0.42 dB (ff_rc_high_1v71) | met |
| model_iip3 | model.iip3_m15_dbm, the model's own IIP3 at -15 dBm | >= +5 dBm | +10.62 dBm | +9.92 dBm (ss_cold); +9.23 dBm (ff_rc_high_1v71) | met |
| model_iip3_m15 | model.iip3_m15_error_db, model minus transistors | -1 to +1 dB | -0.24 dB | -0.27 dB (ss_cold); -0.36 dB (ff_rc_high_1v71) | met |
| model_iip3_m10 | model.iip3_m10_error_db, -10 dBm tones | -1 to +1 dB | -0.14 dB | -0.14 dB (ss_cold); -0.27 dB (ff_rc_high_1v71) | met |
| model_if50 | model.droop_50m_error_db, gain at IF 50 against 100 MHz | -0.3 to +0.3 dB | -0.00 dB | -0.01 dB (ff_hot); +0.01 dB (ff_rc_high_1v71) | met |
| model_if200 | model.droop_200m_error_db, gain at IF 200 against 100 MHz | -0.3 to +0.3 dB | -0.04 dB | -0.08 dB (ss_cold); -0.12 dB (ff_rc_high_1v71) | met |

Eight planted faults are caught in the same run. In signoff/mixer.toml: a
drain of the reference's start-up device left open (row startup), the
sequencer's NEG steps driving the POS levels (row logic_bench), the IF
buffer's sinks typed at a tenth of their width, which the layout script
reads, so the drawn sinks shrink too and the model's fit reads them (row
model_iip3), the gain decoder registered on TEST_CLK like the sequencer (row
decoder_bench) and the bank's replica reference resistor typed at twice its
length (row step_code3). In signoff/mixer_core.toml the quad device XM3 is
drawn with its gate on LOB_N (LVS), in signoff/lo_buffer.toml the LO
buffer's sense divider is shortened in both views (row lo_swing_ss_cold),
and in signoff/if_buffer.toml the sink fault above fails row ifbuf_gain.

Other figures printed by the same run, on the extracted blocks:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| IIP3 at the core load nodes (ip3 bench) | +11.75 dBm | +11.25 dBm | +11.47 dBm |
| IIP3 of the gm pair's current, of the quad's output current (ip3 bench) | +13.39, +13.30 dBm | +12.81, +12.50 dBm | +13.93, +13.72 dBm |
| minimum current of a quad pair in the two-tone run | 0.19 mA | 0.30 mA | 0.14 mA |
| worst Vds - Vdsat of the bleed sources M9 M10 (bench main, RF CM 1.10 V) | 171 mV | 231 mV | 105 mV |
| test-mode gain, conversion gain at 1.0 GHz | +3.50, +2.67 dB | +4.22, +3.25 dB | +2.59, +1.86 dB |
| gain at IF 50, 100, 200 MHz, LO 1.3 GHz (bench ifband) | +2.52, +2.27, +1.25 dB | +3.08, +2.79, +1.52 dB | +1.70, +1.50, +0.70 dB |
| input 1 dB compression point (bench p1db) | +0.22 dBm | +0.02 dBm | +0.01 dBm |

The gain at IF 200 MHz stays within the project's aim of 1 dB of the 100 MHz
gain at ff_hot (-0.80 dB) but not at tt (-1.01 dB), ss_cold (-1.27 dB) nor
ff_rc_high_1v71 (-1.78 dB), which is listed in signoff/pending with its
attempts. Every test-mode state lasts 400.00 ns within 0.02 ns at every
corner.

The supply current, the power and the DC level of the IF outputs at each
corner, from the power bench (`signoff sim signoff/mixer.toml power --corner
tt,ss_cold,ff_hot` on commit ea70c2b, extracted blocks), are given below. The limit of
44 mW applies at tt only.

| Corner | Current | Power | IF_P DC level |
|---|---|---|---|
| tt | 23.7 mA | 42.6 mW | 0.66 V |
| ss_cold | 19.7 mA | 33.7 mW | 0.50 V |
| ff_hot | 28.8 mA | 54.5 mW | 0.82 V |

The datasheet's curves (gain against RF frequency, the IF band, IIP3
against tone level, LO feedthrough over the samples, test mode, gain and
IIP3 against the GAIN code, layout) are
in doc/img/. `make plots` (tools/plot_datasheet.py) draws them from the run
of `make test` and the model's sweep records.

![IIP3 against tone level](doc/img/iip3_vs_level.png)

## 3. Pins

The pins of mixer_top are listed below, at 1.80 V and 27 C unless noted.

| Pin | Direction | Level and load |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| RF_P, RF_N | input | DC-coupled. Common mode 1.10 V, accepted 1.05 to 1.15 V, set by the driving stage. Differential DC offset from the driving stage at most 1 mV. Source 20 ohm differential. Input resistance 0.65 kohm differential at DC in every code (0.73 kohm at ss_cold, 0.57 kohm at ff_hot) |
| LO_P, LO_N | input | 0 dBm from 100 ohm differential into the on-chip 102 ohm termination, AC-coupled inside |
| IF_P, IF_N | output | 0.66 V DC (0.50 V at ss_cold, 0.82 V at ff_hot, power bench, extracted core). Load 200 ohm differential and 0.3 pF from each pin to VSS |
| LO_SEL, TEST_P, TEST_N | input | CMOS, from the test sequencer. LO_SEL high hands the quad to TEST_P and TEST_N |

The logic block mixer_logic (rtl/mixer_logic.sv) is placed beside the analog
IP. It holds the test sequencer test_seq and the gain decoder gain_decoder,
and takes the pins below.

| Pin | Direction | Function |
|---|---|---|
| TEST_EN | input | CMOS. Low holds the sequencer in reset and selects the LO pins. High forces the gain decoder to code 0 |
| TEST_CLK | input | CMOS, 10 MHz tester clock, used only in test mode |
| GAIN[1:0] | input | CMOS, static. Code k asks for a gain 3k dB below code 0 |
| LEG_ON_A, LEG_ON_B, LEG_ON_C | output, to mixer_top | thermometer of GAIN for the attenuator legs: code 1 raises LEG_ON_A, code 2 LEG_ON_A and LEG_ON_B, code 3 all three; all low while TEST_EN is high |

mixer_top takes LEG_ON_A, LEG_ON_B and LEG_ON_C as CMOS inputs at VDD
levels. The decoder is combinational, because in normal operation the logic
block is held in reset and has no clock.

## 4. Gain control

GAIN[1:0] lowers the conversion gain by 3 dB for each step of the code. The
gain decoder closes three shunt legs between the gm pair's gates as a
thermometer, and test mode always runs in code 0, whatever GAIN holds. A
code change takes effect during conversion without a step at the IF: the
IF settles within 0.02 dB of its final amplitude 100 ns after a change from
code 0 to 3 or from 3 to 0. A tuner raises its RF level as it lowers the
gain, so the figures of code k are taken with the tones raised by 3k dB.

The table gives the figures of each code at tt and at the worst of ss_cold
and ff_hot, from the same run on the extracted blocks, with GAIN driven through
the logic block's RTL in d_cosim (rows step_code1 to step_code3, iip3_codes,
flatness_codes, from benches codes, ip3codes and bandcodes). The IIP3 of
codes 1 to 3 and row iip3_codes are from the clean-clone run of commit
cb7860c, in which bench ip3codes reads its window after the legs settle
(design notes, section 7.9). The gain of codes 1 to 3 is the gain of code 0
plus the step, the mean of the two ends of the RF common-mode window. The
noise figure is the estimate of row nf_codes in the run of commit ea70c2b
(bench noise, extracted blocks, quad frozen), which reads the gate network at
1.4 GHz and the rest of the chain at the IF (design notes, section 7.8). Its
leg enables are tied as the decoder sets them, because .noise has no
co-simulation. Row nf_ssb reads code 0 wholly at 100 MHz and gives 1.1 dB
less. The noise figure rises faster than the gain falls, because the noise
figure is referred to a 100 ohm source whose divider with the falling input
impedance takes 1.8 dB more in code 3 (by hand, from the impedances in the
table). The input
impedance is differential at 1.4 GHz, from the model bench's fitting runs
(benches/model_att.sp); at DC it is 0.65 kohm in every code (2 (Rg + Rsh),
0.73 kohm at ss_cold and 0.57 kohm at ff_hot, fitted by the model bench).

| Code | Step at 1.4 GHz, tt (range over corners) | Gain at 1.4 GHz, tt (worst) | IIP3, tones at -15 + 3k dBm, tt (worst) | Limit of IIP3 | NF estimate, tt (worst) | Input impedance at 1.4 GHz, tt |
|---|---|---|---|---|---|---|
| 0 | 0 dB | +2.27 dB (+1.50 dB, ff_hot) | +10.86 dBm (+10.19 dBm, ss_cold) | +5 dBm | 18.5 dB (18.6 dB, ss_cold) | 328 - j232 ohm |
| 1 | -2.99 dB (-3.11 to -2.85 dB) | -0.72 dB (-1.36 dB, ff_hot) | +18.66 dBm (+16.98 dBm, ss_cold) | +8 dBm | 22.1 dB (22.3 dB, ss_cold) | 273 - j82 ohm |
| 2 | -5.97 dB (-6.20 to -5.73 dB) | -3.70 dB (-4.24 dB, ff_hot) | +20.84 dBm (+19.05 dBm, ss_cold) | +11 dBm | 25.6 dB (25.8 dB, ss_cold) | 227 - j38 ohm |
| 3 | -8.96 dB (-9.28 to -8.65 dB) | -6.70 dB (-7.15 dB, ff_hot) | +20.81 dBm (+19.82 dBm, ss_cold) | +14 dBm | 28.9 dB (29.1 dB, ss_cold) | 200 - j21 ohm |

The other gain-control rows of the same run are below.

| Row | Figure | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|---|
| step_code1, step_code2, step_code3 | codes.step_db at RF CM 1.05 and 1.15 V | -3k dB within 0.5 dB | -2.99, -5.97, -8.96 dB | -8.65 dB (ff_hot, code 3, 1.05 V) | met |
| iip3_codes | ip3codes.iip3_less_3k_dbm, IIP3 less 3k dB | >= +5 dBm | +11.81 dBm (code 3) | +10.82 dBm (ss_cold, code 3) | met |
| flatness_codes | bandcodes.droop_db, gain at 1.8 against 1.0 GHz | -3 to +3 dB | -0.93 dB (code 3) | -1.07 dB (ff_hot, code 3) | met |
| lo_feedthrough_code3 | feedcodes.lo_if_dbc, RF at -6 dBm, 60 samples at tt | <= -30 dBc | -44.6 dBc (sample 54) | tt only | met |
| settle_0_to_3, settle_3_to_0 | settle.settle_db, 100 ns after the change | -0.2 to +0.2 dB | -0.011, -0.000 dB | -0.016 dB (ss_cold, 0 to 3) | met |
| bank_loop_stability | bankloop.phase_margin_deg, replica loop | >= 60 deg | 77.0 deg | 73.3 deg (ss_cold) | met |
| test_gain_gain3 | test.delta_db with GAIN held at 3 | -1.5 to +1.5 dB | +0.83 dB | +0.97 dB (ss_cold) | met |
| nf_codes (stretch) | noise.nf_ssb_rf_db, estimate in codes 0 to 3 | printed, no limit | 18.5 to 28.9 dB | 29.1 dB (ss_cold, code 3) | printed, gates nothing |

![Gain, IIP3 and noise figure estimate against the GAIN code](doc/img/gain_iip3_vs_code.png)

The open bank costs code 0 0.10, 0.16 and 0.24 dB at 1.0, 1.4 and 1.8 GHz at
tt, and 0.12, 0.21 and 0.30 dB at ss, 85 C and 1.71 V (bench band with and
without the bank's devices, `signoff sim` on copies of commit 47aa687, design
notes, section 7.9). Every code reads above code 0's IIP3 plus 3k dB, by
0.6 dB (ss_cold, code 3) to 7.8 dB (ff_hot, code 2), because the switches'
own third-order product cancels part of the core's; with fixed resistors in
place of the closed switches every code reads code 0's figure within 0.3 dB
at tt and ss_cold (same section).

## 5. Open items

signoff/pending lists every figure that is not met and every part of the
specification that is not built, with its reason. `make test` prints it.
Every binding row of the specification is met at all three corners with the
core and the LO and IF buffers extracted, and at every crossing of its
ranges (design notes, section 5).

The attenuator bank of the specification's later work is built, every
gain-control row is met, and the noise figure estimate of each code is
printed (row nf_codes).

The IP is used as layout. mixer_core, lo_buffer and if_buffer are drawn and
every whole-circuit row simulates their extractions. bias_ref, bank_bias and
mixer_top are simulated as schematics, the wires between blocks as the
estimates in cells/mixer_top.spice, and each stays in signoff/pending until
it is drawn.

The stretch row iip3_stretch (+10 dBm) is met at the three corners at both
ends of the RF common-mode window, worst +10.13 dBm at ss_cold with the RF
common mode at 1.15 V (+10.11 dBm before the buffers were drawn). The bias lever was spent first (design notes, section
4.6), and then the gain margin: Rsh went from 800 to 250 ohm a side and Rs
from 50 to 53 ohm, which cost 1.65 dB of gain at tt and 2.2 dB of noise
estimate for about 1.8 dB of IIP3 at the worst corner (section 4.7, five recorded attempts). The trade
stopped where the noise estimate reached its floor of 18.5 dB at the slow
hot crossing (18.43 dB, 18.45 dB with the buffers drawn), so crossings of
the ranges stay below +10 dBm and are listed in signoff/pending as a project
aim: four before the buffers were drawn, least +9.31 dBm at ff, 1.71 V,
85 C with the passives high, and six with them drawn, least +9.28 dBm
there (design notes, sections 5 and 8.6). The input resistance at DC
fell from 1.75 to 0.65 kohm differential, and the input offset that the
quad sees, referred to the pins, rose from 0.84 to 1.11 mV sigma against a
limit of 1.33 mV (0.98 mV with the LO buffer drawn, whose devices draw new
mismatch samples on the extraction), mostly because an offset at the gates is referred to the
pins through the attenuator, which now passes 0.77 of the pin voltage
against 0.91.

Two other aims of the project, which are not limits of the specification,
are missed and stay listed with three recorded attempts each (design notes,
sections 4.4 and 4.5): the gain at IF 200 MHz at ss_cold (1.27 dB below
100 MHz against an aim of 1 dB, and 1.01 dB at tt since the IF buffer was
drawn) and the test-mode difference at the slow hot crossing (+1.30 dB
against an aim of 1.2 dB, within the 1.5 dB limit).

The behavioural model follows the transistors within the rows of section 2
at 1.4 GHz, in IIP3 at -15 and -10 dBm and in the IF band at LO 1.3 GHz.
Its gain falls by 0.5 dB from RF 1.0 to 1.8 GHz where the transistors' falls
by 0.9 dB at tt (model/rf_band.csv and bench band), because its RF pole is fitted with the LO held and misses
the loss of the switching quad's common-source node (datasheet, section 10).

### Drawn blocks

Each drawn block has a Magic script of its own, layout/BLOCK.tcl, that
places the PDK's device generators and draws its wires, with the procedures
that the scripts share in layout/common.tcl. `make layout` draws every block,
writes the extractions that the benches simulate and redraws the pictures
below. Each block also has a configuration of kind analog,
signoff/BLOCK.toml, with DRC, LVS, its extraction and a row on the block
alone. The table gives each block's size as its script prints it, the area
and wiring capacitance that signoff measured in the clean-clone CI run of
commit ea70c2b, and its row.

| Block | Size | Area | Wiring | Row on the block alone |
|---|---|---|---|---|
| mixer_core | 171.7 x 230.8 um | 39,721 um2 | 3,128 fF | core_iip3, IIP3 at the load nodes |
| lo_buffer | 53.45 x 236.94 um | 12,617 um2 | 965 fF | lo_swing_tt, _ss_cold, _ff_hot, swing at LOB at 1.7 GHz |
| if_buffer | 83.30 x 76.30 um | 6,396 um2 | 885 fF, of which 106 fF of well junctions added to Magic's 779 fF | ifbuf_gain and ifbuf_iip3 at 100 MHz into 200 ohm and 0.3 pF a pin |

The core is drawn by layout/mixer_core.tcl from the PDK's Magic device
generators, with every device of the cell: the gm pair common-centroid with a
dummy at each end, the quad as two cross-coupled pairs with a dummy at each
end, the sixteen Rs segments interleaved with a dummy at each end, the tail
in three rows with a wide strap, the bleed sources interleaved in one
n-well, substrate taps between the rows, and above them the attenuator
bank: a row for each leg with its switch and holds on the axis and its
stacked MIMs outwards, the P half mirrored into the N half. The P and N nets
are mirrored in their vertical trunks but not in the order of the metal2
bands within each row. The drawn core is 171.7 um by 230.8 um (39,721 um2 as
signoff measures it), and Magic extracts 3,128 fF of wiring capacitance,
which includes the metal4 straps over the MIMs' bottom plates. The extraction holds no wire
resistance, so the drop along the tail strap is not simulated. The picture
below was drawn by `make layout` (tools/plot_layout.py) from the GDS that
layout/mixer_core.tcl writes.

![Drawn core](doc/img/mixer_core_layout.png)

The LO buffer (layout/lo_buffer.tcl) is a column with the termination and
the AC-coupling MIMs at the top, mirrored about the axis, then the input
mux and the three limiting stages, each CML pair interdigitated with
dummies and its loads side by side, and at the bottom the output pair with
its loads, tail and common-mode loop, mirrored about the axis where LOB_P
and LOB_N leave toward the core. XRTERM and the eight XRTOP resistors are
0.51 um long, the shortest that the rules allow (design notes, section 8.2).

![Drawn LO buffer](doc/img/lo_buffer_layout.png)

The IF buffer (layout/if_buffer.tcl) has its followers in two isolated
p-wells over one deep n-well, the sinks in two cross-coupled rows below,
and the CK MIMs and input resistors mirrored above. Magic extracts no
p-well to deep n-well junction, so tools/well_junctions.py adds the
shortfall against the PDK's junction models at the drawn area, perimeter
and bias to the netlist that the benches simulate (design notes, section
8.3). The sinks' size is read by the script from the schematic's XMSP line.

![Drawn IF buffer](doc/img/if_buffer_layout.png)

### Logic block layout

The logic block mixer_logic, which holds the sequencer and the gain decoder,
is synthesised, placed and routed by the stock
OpenROAD-flow-scripts for sky130hd (flow/config.mk, flow/constraint.sdc),
driven by `make flow` or by the bench flow of signoff/mixer.toml. The routed
design is timed at a 100 ns clock on TEST_CLK with the parasitics that the
flow extracts from its own wires (one nominal RC corner), at the kit's slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners, which
bracket the IP's supply and temperature range. Every cell and net delay is derated by 5% (0.95 early,
1.05 late), and hold is repaired with a margin of 0.1 ns. The tester's
inputs and outputs are budgeted at 20% of the period, and TEST_EN, whose
release the sequencer retimes in two flip-flops, has no timed path. GAIN is
a static pin and the decoder has no flip-flop, so no path from GAIN is timed
either. Tie cells are kept one site apart from their neighbours to avoid the
kit's npc.2 rule, which the router does not check. The flow's six figures
are the flow rows of section 2.

The layout that the flow builds is summarised below.

| Item | Value |
|---|---|
| Die | 60 um by 60 um (3,600 um2), core 2,432 um2 |
| Cells after routing | 70: 9 flip-flops, 18 logic and tie cells, 4 clock-tree buffers, 9 port and delay buffers and 30 taps |
| Cell area | 534 um2 (22% of the core) |
| Detailed route | clean after the router's third pass |
| Wall time | 69.1 s, with NUM_CORES = 2 on this 8-core machine |
| CPU time | 79.5 s (66.8 s user, 12.7 s system) |

The times were measured with /usr/bin/time -v around `python3
flow/run_flow.py build/flow`. The flow's DRC and LVS are not run on the
logic block.

## 6. Use

The commands below drive the project.

| Command | What it does |
|---|---|
| `make` | runs the whole circuit at tt (bench main) and prints its figures |
| `make layout` | draws mixer_core, lo_buffer and if_buffer in Magic (build/layout/BLOCK.gds), remakes their pictures, and writes the extracted netlists that the benches simulate (build/extracted/BLOCK.merged.spice, and for the IF buffer if_buffer.wells.spice with its well junctions added) |
| `make test` | builds the logic and the drawn blocks from source, runs the unit tests and `signoff run` on each configuration in signoff/ (mixer.toml, mixer_core.toml, lo_buffer.toml and if_buffer.toml) side by side, prints their logs, and prints signoff/pending |
| `make crossings` | runs the shortest benches of each block at the crossings of the specification's ranges, outside CI, and prints the table of design notes section 5 |
| `make plots` | redraws the datasheet's curves in doc/img/ from the run of `make test` and the sweep records in model/ |
| `make model` | fits the model at the three corners and compares it with the transistors (bench model), in build/model |
| `make sweeps` | after `make model`, sweeps the fitted model (IIP3 against tone level from -30 to -5 dBm, and in code 3 from -21 to +4 dBm, the IF band at three LO frequencies, RF from 1.0 to 1.8 GHz) and writes model/*.csv |
| `make flow` | places and routes the logic block with the stock OpenROAD flow in build/flow and prints its six figures |

CI runs `.ci/run`, which installs the Python packages of requirements.txt and
calls `make`, then `make test`, so both commands run on a fresh clone. `make`
builds the logic image and the drawn blocks' extractions that bench main needs.

The project needs the sign-off command `signoff`, installed on the machine
with ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout, the SKY130 kit
under $PDK_ROOT, and OpenROAD and Yosys with OpenROAD-flow-scripts under
$FLOW_HOME, and OpenVAF for the model. Its last line is the verdict, and
only SIGNOFF PASS is signed off. In this release both
signoff/mixer_core.toml and signoff/mixer.toml end SIGNOFF PASS.

## 7. CPU time

The table gives the CPU time (user and system) of
`signoff sim signoff/mixer.toml BENCH --corner tt` (bench core: of
signoff/mixer_core.toml; lo_swing and ifbuf: of the blocks' own
configurations), measured with /usr/bin/time on an 8-core machine. It covers
every run that the rows ask of the bench at tt, and the command's own work
around ngspice. The benches core, lo_swing, ifbuf and model were measured
on commit ea70c2b and bench ip3codes on commit cb7860c, with the three
drawn blocks extracted, and the other benches before the buffers were
drawn, with the core extracted and the buffers on their schematics.

| Bench | Analysis | Runs at tt | CPU time |
|---|---|---|---|
| main | tran 30 ns, 5 ps step | 4 (RF CM default, 1.05, 1.10, 1.15 V) | 31.2 s |
| band | three tran of 30 ns | 1 | 12.9 s |
| ip3 | tran 70 ns, reltol 1e-4 | 3 (RF CM default, 1.05, 1.15 V) | 36.6 s |
| feed | tran 20 ns, mismatch | 180 (60 plain, 60 at each driver offset) | 430 s |
| test | tran 2.85 us with the logic block in d_cosim, then tran 30 ns | 2 (GAIN at 0 and at 3) | 37.3 s |
| power | tran 15 ns | 1 | 5.8 s |
| startup | op, tran 1.02 ms of three starts of both references | 1 | 17.5 s |
| noise | op, .noise of the IF pins at 100 MHz and of the gates at 100 MHz and 1.4 GHz | 5 (row nf_ssb, codes 0 to 3) | 12.7 s |
| p1db | nine tran of 30 ns, one tone from -25 to +6 dBm with a bracket halved six times | 1 | 52.4 s |
| offset | six op, mismatch | 60 | 36.4 s |
| cmloop | op, two AC sweeps of 1 Hz to 20 GHz | 1 | 6.0 s |
| bankloop | op, two AC sweeps of 1 Hz to 20 GHz | 1 | 8.0 s |
| codes | tran 70 ns, GAIN changed at 20 ns through the logic block in d_cosim | 6 (codes 1 to 3, RF CM 1.05 and 1.15 V) | 78.3 s |
| settle | tran 180 ns, GAIN changed at 20 ns | 2 (0 to 3 and 3 to 0) | 64.3 s |
| ip3codes | tran 270 ns, reltol 1e-4, GAIN held | 3 (codes 1 to 3) | 199.9 s |
| bandcodes | two tran of 30 ns, GAIN held | 3 (codes 1 to 3) | 36.7 s |
| feedcodes | tran 20 ns, mismatch, code 3 | 60 | 249 s |
| ifband | three tran of 40 ns | 1 | 15.8 s |
| lodrive (no row) | tran 30 ns, AC at 10 MHz | 1 | 7.8 s |
| iffilter (no row) | op, AC sweep of 1 MHz to 3 GHz | 1 | 5.7 s |
| core (signoff/mixer_core.toml) | tran 70 ns of the extracted core and IF buffer, reltol 1e-4 | 1 | 13.2 s |
| lo_swing (signoff/lo_buffer.toml) | tran 24 ns of the extracted LO buffer into the extracted core | 1 | 11.0 s |
| ifbuf (signoff/if_buffer.toml) | two-tone tran of the extracted IF buffer | 1 | 4.4 s |
| seq | three Icarus testbenches (sequencer, gain decoder, reset of the logic block) | 1 | 1.8 s |
| flow | stock OpenROAD flow of the logic block, NUM_CORES = 2 | 1 | 86.8 s |
| model | fit runs (op, AC, DC sweeps, tran 10 ns of the LO, four AC runs of the codes), the decks main, codes, ip3 (twice) and ifband, and about 60 short runs of the model | 1 | 109.9 s with the buffers extracted (43.9 s of wall time, with the transistor references and the independent fit runs six at a time) |

`make sweeps` runs 351 points of the fitted model over the three corners
(python3 model/sweep.py build/model), after `make model`. Its time was
measured before the 78 points of the code-3 record were added: 202 s of wall
time and 202 s of CPU (169 s user, 34 s system) for 273 points.

One ngspice run of the whole circuit over 30 ns takes about 7 s of CPU with
the core extracted. Every row of the specification also runs at the two
crossing corners, so each of the five planted faults of
signoff/mixer.toml reruns its row at five corners. signoff gives each fault
one core when five run together, so the model bench's fault ran its five
corners one after another, 514 s, until the bench ran its transistor
references beside the fit.

In the clean-clone run of `.ci/run` on commit cb7860c (empty HOME), which
runs `make` and then `make test`, `signoff run signoff/mixer.toml` spent
744 s on its rows and 181 s on its five faults, and the configurations of
the three drawn blocks and the unit tests ran beside it. The whole of
`.ci/run` took 963 s of wall time and 109.1 CPU minutes (106.1 user, 3.0
system, /usr/bin/time) on this 8-core machine, within the project's limit
of 20 minutes on 8 cores and the specification's aim of 30 minutes. It took
88 s more than the run of commit 96c6538 (875 s); the one change that runs
is bench ip3codes, now 270 ns long instead of 70 ns. A second clean-clone
run of the same benches (commit e01e45f, which changes only documents) took
1054 s and 119.7 CPU minutes with the same iip3_codes values, so the time
of one run varies by about 90 s, and the margin to 20 minutes is about
2.5 minutes. Its values of row
iip3_codes are those of section 4; the rest of its values.csv was not
compared value for value with the run of commit ea70c2b (803 s), whose
figures this README gives elsewhere, but the datasheet's other plots,
redrawn from it, are byte-identical to those drawn from that run. Before
the model bench ran its references beside the fit, the same CI took 1282 s
(commit e696f29), over that limit; at commit 720a325, with the references
three at a time and the configurations one after another, it took 1044 s.
