# arrow-mixer

arrow-mixer is hard IP for the second conversion of a cable-modem tuner: a
wide-band, high-linearity down-conversion mixer on SKY130 with 1.8 V MOS
devices. RF from 1.0 to 1.8 GHz is mixed with an LO from 0.9 to 1.7 GHz to an
IF of 100 MHz (band 50 to 200 MHz), from a 1.71 to 1.89 V supply at -20 to
85 C. The core is a resistively degenerated Gilbert cell, in which series gate
resistors and source resistors take the place of LC matching and degeneration.
A limiting LO buffer, a source-follower IF buffer, a self-biased beta-multiplier
reference and a SystemVerilog test sequencer complete the IP.

This release is the first cut. Every analog block is on transistors and the
whole circuit converts at all three corners. The core is drawn and passes
DRC and LVS, but the whole-circuit rows do not yet simulate its extraction,
and the behavioural model and the sequencer's OpenROAD flow are not built
(section 4).

## 1. Block diagram

```
                 +------------------------- mixer_core -------------------------+
RF_P/RF_N ------>| Rg, Rsh -> gm pair M1 M2 -> quad M3..M6 -> RL, bleed M9 M10, CF |--> OUT_P/N
                 |            Rs, tail M7        ^                               |      |
                 +-------------------------------|-------------------------------+      v
                      | RFCM (RF common mode)    | LOB_P/N                     if_buffer (RC, followers)
                      v                          |                                     |
LO_P/LO_N ------> lo_buffer: 100 ohm, AC coupling, mux, 4 CML stages, CM loop          +--> IF_P/IF_N
                      ^                                                                     200 ohm
LO_SEL, TEST_P, TEST_N (from test_seq.sv, driven by TEST_EN and TEST_CLK)
bias_ref (beta multiplier, start-up) --> 50 uA to lo_buffer, mixer_core and if_buffer
```

The LO buffer's output common-mode loop holds the quad gates at the RF common
mode plus 0.27 V, so the gm pair's drain follows the driving stage's common
mode.

## 2. Results

Every figure below comes from the schematic (no layout is extracted yet),
simulated in ngspice with the kit's models by `signoff run signoff/mixer.toml`
on the circuits of this release. The tt column is the typical corner (1.80 V,
27 C). The worst column is the worst of tt, ss_cold (ss, 1.71 V, -20 C, high
R and C) and ff_hot (ff, 1.89 V, 85 C, low R and C). Rows that the
specification judges on the extracted core are judged here on the schematic
only.

| Row | Figure | Limit | tt | Worst (corner) | Source | Run | Status |
|---|---|---|---|---|---|---|---|
| iip3 | ip3.iip3_dbm | >= +5 dBm | +10.14 dBm | +8.03 dBm (ss_cold) | schematic | ip3 bench | met on schematic |
| gain | band.gain_1g4_db | >= 0 dB | +2.06 dB | +1.58 dB (ff_hot) | schematic | band bench | met on schematic |
| flatness | band.droop_db | -3 to +3 dB | -0.98 dB | -1.14 dB (ss_cold) | schematic | band bench | met on schematic |
| lo_feedthrough | feed.lo_if_dbc | <= -30 dBc | -37.6 dBc (worst of 20 samples) | -35.5 dBc (ff_hot, sample 9) | schematic | feed bench, 20 samples a corner | met on schematic, margin not shown (section 4) |
| test_gain | test.delta_db | -1.5 to +1.5 dB | +1.05 dB | +1.35 dB (ss_cold) | schematic | test bench | met |
| power | power.power_mw | <= 44 mW | 41.3 mW | tt only | schematic | power bench | met |
| main_typical | main.gain_db | >= 0 dB | +2.06 dB | tt only | schematic | main bench | met |
| main_corners | main.gain_db | >= 0 dB | +2.06 dB | +1.58 dB (ff_hot) | schematic | main bench | met |
| startup | startup.settle_us | <= 5 us | 0.65 us | 1.10 us (ss_cold) | schematic | startup bench | met |
| lo_cm_stability | cmloop.phase_margin_deg | >= 60 deg | 87.1 deg | 87.1 deg (tt) | schematic | cmloop bench | met |
| model_gain | model.gain_error_db | -1 to +1 dB | not built | | | | open |
| logic_bench | seq.failures | 0 | 0 | no corners | RTL, Icarus | seq bench | met |
| logic_checks | seq.checks | >= 16 | 84 | no corners | RTL, Icarus | seq bench | met |
| logic_reset | seq.unknown_outputs | 0 | 0 | no corners | RTL, Icarus | seq bench | met |
| route_violations, derate, setup and hold rows | flow.* | see the limits file | not built | | | | open |
| iip3_stretch (stretch) | ip3.iip3_dbm | >= +10 dBm | +10.14 dBm | +8.03 dBm (ss_cold) | schematic | ip3 bench | missed at ss_cold, gates nothing |
| nf_ssb (stretch) | noise.nf_ssb_db | <= 20 dB | 15.8 dB (estimate) | 15.9 dB (ss_cold) | schematic, .noise with the quad frozen | noise bench | met, gates nothing |

The project adds rows of its own for the accepted RF common-mode window
(1.05 to 1.15 V), for the headroom of the gm pair and the tail, for a 1 mV DC
offset from the driving stage, and for the spread of the mixer's own input
offset. They come from the same run.

| Row | Figure | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|---|
| rfcm_window_gain | main.gain_db at RF CM 1.05 and 1.15 V | >= 0 dB | +2.03 dB | +1.56 dB (ff_hot, 1.05 V) | met |
| rfcm_window_iip3 | ip3.iip3_dbm at RF CM 1.05 and 1.15 V | >= +5 dBm | +10.01 dBm | +7.92 dBm (ss_cold, 1.05 V) | met |
| headroom_m1, headroom_m2 | worst Vds - Vdsat of M1, M2 at RF CM 1.05, 1.10, 1.15 V | >= 50 mV | 127 mV | 69 mV (ff_hot, 1.05 V) | met |
| headroom_m7 | worst Vds - Vdsat of M7 at RF CM 1.05, 1.10, 1.15 V | >= 50 mV | 126 mV (1.05 V) | 58 mV (ff_hot, 1.05 V) | met |
| lo_feedthrough_offset | feed.lo_if_dbc with +1 mV and -1 mV driver offset | <= -30 dBc | -33.9 dBc (-1 mV, sample 9) | -31.8 dBc (ff_hot, -1 mV, sample 9) | met, margin not shown |
| offset_sigma | sigma of offset.vos_mv over 60 samples, LO stopped | <= 1.33 mV | 0.88 mV | 0.91 mV (ff_hot) | met |

Other figures printed at tt by the same run: IIP3 at the core load nodes
+10.83 dBm, minimum current of a quad pair during the two-tone run 0.12 mA
(at the LO crossings, where the gm drain capacitance carries the current),
worst Vds - Vdsat of the bleed sources M9 M10 113 mV (89 mV with the RF
common mode at 1.05 V, 72 mV at ff_hot and 1.05 V), supply current 23.0 mA,
test-mode gain +3.55 dB against +2.50 dB of conversion gain at 1.0 GHz, and
every test-mode state 400.0 ns long.

The ifband bench prints the conversion gain across the IF band with the LO at
1.3 GHz and no limit. The aim is to stay within 1 dB of the 100 MHz gain, which
IF 200 MHz misses at tt and ss_cold.

| Corner | 50 MHz | 100 MHz | 200 MHz | 50 MHz droop | 200 MHz droop |
|---|---|---|---|---|---|
| tt | +2.47 dB | +2.06 dB | +0.72 dB | +0.41 dB | -1.33 dB |
| ss_cold | +2.52 dB | +1.96 dB | +0.21 dB | +0.56 dB | -1.74 dB |
| ff_hot | +1.87 dB | +1.58 dB | +0.63 dB | +0.29 dB | -0.95 dB |

The two curves below were made by `make plots` (tools/plot_datasheet.py) from
the schematic runs of benches main and test at tt.

![Conversion at 1.4 GHz](doc/img/main_tt.png)

![Test mode](doc/img/test_mode_tt.png)

## 3. Pins

The pins of mixer_top are listed below, at 1.80 V and 27 C unless noted.

| Pin | Direction | Level and load |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| RF_P, RF_N | input | DC-coupled. Common mode 1.10 V, accepted 1.05 to 1.15 V, set by the driving stage. Differential DC offset from the driving stage at most 1 mV. Source 20 ohm differential |
| LO_P, LO_N | input | 0 dBm from 100 ohm differential into the on-chip 100 ohm termination, AC-coupled inside |
| IF_P, IF_N | output | 0.61 V DC. Load 200 ohm differential and 0.3 pF from each pin to VSS |
| LO_SEL, TEST_P, TEST_N | input | CMOS, from the test sequencer. LO_SEL high hands the quad to TEST_P and TEST_N |

The sequencer test_seq (rtl/test_seq.sv) is placed beside the analog IP and
takes the two tester pins below.

| Pin | Direction | Function |
|---|---|---|
| TEST_EN | input | CMOS. Low holds the sequencer in reset and selects the LO pins |
| TEST_CLK | input | CMOS, 10 MHz tester clock, used only in test mode |

## 4. Open items

signoff/pending lists every figure that is not met and every part of the
specification that is not built, with its reason. `make test` prints it. Every
transistor row of the specification is met on the schematic at all three
corners. The model, the OpenROAD flow and the model fault are not built. The
LO feedthrough rows pass on their
fixed-seed samples, but an earlier set of draws held a 3.4-sigma step in the
gm pair that gave -29.1 dBc, so the margin over the offset budget is not shown
(design notes, section 4.1). The offset bench puts sigma(Vos) at 0.91 mV
against the 1.33 mV budget, but that budget assumed more IF filtering at the
LO frequency than the circuit gives. Margins are thin in two places: test_gain is
+1.35 dB at ss_cold against 1.5 dB, and power is 41.3 mW against 44 mW.

The core is drawn by layout/mixer_core.tcl from the PDK's Magic device
generators. `signoff run signoff/mixer_core.toml` finds no DRC error in the
KLayout deck or in Magic's full rules, and LVS matches the schematic. The
drawn core is 140.7 um by 118.8 um (16,768 um2), and Magic extracts 1,986 fF
of wiring capacitance. The row core_iip3 waits for its bench (benches/core.sp),
and signoff/mixer.toml does not yet give mixer_core its layout key. The
figures of section 2 were simulated with estimated wire loads on the core's
schematic. Those loads are removed now that the core is drawn, and the figures
have not been run again without them.

![Drawn core](doc/img/mixer_core_layout.png)

## 5. Use

Three commands drive the project.

| Command | What it does |
|---|---|
| `make` | runs the whole circuit at tt (bench main) and prints its figures |
| `make layout` | draws the core in Magic (build/layout/mixer_core.gds) and remakes its picture |
| `make test` | builds the sequencer and the core layout from source, runs the unit tests, runs `signoff run` on each configuration in signoff/, and prints signoff/pending |

`make plots` remakes the two figures above from fresh tt runs. CI runs
`.ci/run`, which installs the Python packages of requirements.txt and calls
`make test`.

The project needs the sign-off command `signoff`, installed on the machine
with ngspice 45, Icarus Verilog 13 and the SKY130 kit under $PDK_ROOT. Its
last line is the verdict, and only SIGNOFF PASS is signed off. This release
ends SIGNOFF OPEN, because the items of section 4 are open.

## 6. CPU time

The table gives the CPU time (user and system) of
`signoff sim signoff/mixer.toml BENCH --corner tt`, measured with
/usr/bin/time on an 8-core machine. It covers every run that the rows ask of
the bench at tt, and the command's own work around ngspice.

| Bench | Analysis | Runs at tt | CPU time |
|---|---|---|---|
| main | tran 30 ns, 5 ps step | 4 (RF CM default, 1.05, 1.10, 1.15 V) | 15.8 s |
| band | three tran of 30 ns | 1 | 9.7 s |
| ip3 | tran 70 ns, reltol 1e-4 | 3 (RF CM default, 1.05, 1.15 V) | 25.3 s |
| feed | tran 20 ns, mismatch | 60 (20 plain, 20 at each driver offset) | 141 s |
| test | tran 2.85 us with the sequencer in d_cosim, then tran 30 ns | 1 | 7.2 s |
| power | tran 15 ns | 1 | 2.7 s |
| startup | op, tran 1.02 ms of three starts | 1 | 13.4 s |
| noise | op, .noise at 100 MHz | 1 | 1.4 s |
| offset | six op, mismatch | 60 | 34.0 s |
| cmloop | op, two AC sweeps of 1 Hz to 20 GHz | 1 | 1.6 s |
| lodrive | tran 30 ns, AC at 10 MHz | 1 | 4.1 s |
| ifband | three tran of 40 ns | 1 | 14.4 s |
| core (signoff/mixer_core.toml) | tran 70 ns of the core and IF buffer, reltol 1e-4 | 1 | 3.2 s |
| seq | two Icarus testbenches | 1 | 1.5 s |

One ngspice run of the whole circuit over 30 ns takes about 3 s of CPU. The
whole of `.ci/run` on a clean clone took 96 s of wall time (about 11 CPU
minutes) on this 8-core machine, against the 30-minute aim.
