==========================================
arrow-mixer design review of the plan
==========================================

1. Scope
========

The architecture plan of the mixer was reviewed before design work by
reviewers who had not written it. They worked concrete failing cases through
the plan by hand from the kit's model files, with no circuit simulation, and
the plan was revised for every finding below. No limit of the specification
was eased. This table keeps each finding, its fix and the run of this project
that covers it. Every run named here is a run of
``signoff run signoff/mixer.toml`` (whole circuit) or
``signoff run signoff/mixer_core.toml`` (the drawn core alone). In both the
core is simulated from its extracted layout and the other blocks from their
schematics. A run named as "not yet" has not been made.

2. Findings
===========

The findings are listed below in the order in which they were raised.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Bleed sources at the gm drains left the quad 0.67 mA per side (0.44 mA
       at ss_cold) against a 0.70 mA signal peak with two -15 dBm tones, so
       the quad cut off at every envelope peak and IIP3 fell to about +3 dBm
       at tt.
     - serious
     - The bleed sources feed the load nodes beside RL, so the quad carries
       the whole 2.0 mA per side.
     - ip3 bench at every corner on the extracted core, which prints the
       minimum current of each quad pair (read from probe copies of the quad
       devices in the bench).
   * - 2
     - The LO feedthrough budget took 0.7 mV for the gm pair where the kit's
       mismatch gives 1.22 mV at 40 um2, and left out Rs and the bleed
       resistors. About 6 to 13 of the 60 samples would miss -30 dBc.
     - serious
     - A second IF pole at the IF buffer input relaxes the offset to 4.4 mV.
       The gm pair is 80 um2 or more per device, Rs is wide, and the bleed
       current is no longer switched. Budget sigma 0.91 mV against 1.33 mV.
     - rows lo_feedthrough and lo_feedthrough_offset with 60 mismatch
       samples at every corner (worst -38.9 and -36.2 dBc at ff_hot), and
       row offset_sigma, whose offset bench splits the input offset by
       source on the same 60 samples (1.02 mV at ss_cold).
   * - 3
     - IIP3 was budgeted at tt. At ss_cold the reference gives 0.61 to 0.76
       of the bias while the IF buffer still carries 1.66 mA peak into
       200 ohm, for +3.7 to +5.5 dBm. The IF buffer gain is 0.68, not 0.75.
     - serious
     - IIP3 is budgeted at ss_cold, the gain target is +4.4 dB (RL 500 ohm),
       and the IF buffer runs 4.5 mA per side. The ip3 bench prints the IIP3
       at the core load nodes beside the one at the pins.
     - ip3 bench at every corner with the IIP3 at the pins, at the load
       nodes, and of the gm and quad currents (+8.64 dBm at the pins at
       ss_cold, extracted core, IF buffer schematic).
   * - 4
     - Thresholds were 0.2 V low, body effect and the LO crossing were
       missing, and drops were unscaled. At ss_cold the tail drain had
       0.11 V against 0.20 V, and at ff_hot the gm pair went into triode at
       every LO crossing.
     - serious for the stated common-mode window, minor at 1.1 V
     - The pair is drawn near L 0.5 um, margins are Vds - Vdsat of 50 mV at
       the crossing with scaled drops, the LO high level follows the RF
       common mode, and the accepted window is 1.05 to 1.15 V.
     - main bench at every corner and at both ends of the window, which
       prints the worst Vds - Vdsat of M1, M2 and M7 (project rows
       headroom_m1, headroom_m2 and headroom_m7).
   * - 5
     - The start-up row passed a reference that never starts, because the
       zero-current state follows the ramp and is flat after it, and a
       failed operating point silently became a transient one.
     - serious
     - The working current comes from an operating point with a nodeset and
       is checked against 50 uA, there are three starts, a start that never
       settles prints the run length, and every deck forbids the transient
       fallback of the operating point.
     - startup bench at every corner, and the planted fault that leaves the
       start-up device unconnected, which fails the row.
   * - 6
     - XSPICE bridges default to 1 V logic, so TEST_CLK crossed the unknown
       band and clocked every flip-flop twice, and a 1.0 V high left the LO
       buffer's input inverters mid-rail.
     - serious for test_gain
     - Every adc_bridge switches at VDD/2 with no unknown band, and every
       dac_bridge drives the corner's VDD with 0.2 ns edges. The test bench
       checks that each state lasts four TEST_CLK periods.
     - test bench at every corner, which fails when a state is not 400 ns
       long.
   * - 7
     - CI time was quoted for 8 cores. On 2 cores the plan came to 56 to
       75 minutes, and a 2 us test-mode run at a 5 ps step would take 25 to
       50 minutes per corner.
     - serious for the 30-minute aim
     - Feed samples run 20 ns at default tolerance, the test-mode transient
       has its own 0.5 ns step, and each bench's CPU time is recorded.
     - CPU times of every bench at tt and the whole CI time in the README.
   * - 8
     - A switching efficiency of 0.85 at 1.3 GHz leaves 0.75 at 1.7 GHz, so
       at ss_cold the droop reached -2.4 to -3.3 dB and the test-mode
       difference +1.1 to +1.4 dB. A single DC input also carries the input
       offset into the test-mode gain.
     - minor at tt, serious at ss_cold
     - The LO buffer must switch the quad within 120 ps at 1.7 GHz at
       ss_cold, and test mode takes the difference of a +40 mV and a -40 mV
       input, which cancels the offset.
     - band and test benches at every corner. The test-mode difference is
       +1.35 dB at ss_cold after the changes in the design notes.

3. Cases from a second reading
==============================

A second reading of the plan, again without simulation, raised three cases.
Each was run or entered as listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Every deck drove the RF common mode at 1.10 V, though the pins accept
       1.05 to 1.15 V and the headroom is worst at the ends, and no
       connection carried the RF common mode to the LO buffer. The tail
       device M7 keeps 84 mV at tt at 1.05 V but only 9 mV at ff_hot, and
       M1 keeps 44 mV at ff_hot at 1.15 V. Gain and IIP3 hold at both ends
       at every corner (worst +1.81 dB and +7.50 dBm at ss_cold).
     - serious at ff_hot
     - The core brings out the midpoint of Rsh as RFCM, and the LO buffer's
       common-mode loop sets the quad gates at RFCM plus 0.27 V. Project rows
       run main and ip3 at both ends of the window at every corner. The tail
       is now three W 990 devices (58 mV at ff_hot and 1.05 V), and M1
       keeps 69 mV there.
     - rows rfcm_window_gain, rfcm_window_iip3, headroom_m1, headroom_m2 and
       headroom_m7 at every corner
   * - 10
     - The model's only signal nonlinearity is the cubic transconductor, with
       a linear IF buffer, so IP3 sweeps on the model would read about 2.6 dB
       high and miss the followers running out of sink current.
     - serious for the recorded sweeps
     - The model gives its IF buffer a fitted cubic term, output
       conductance and sink current limit, fitted from a DC sweep of the IF
       buffer into two loads at each corner, and its IIP3 at -15 dBm is
       compared with the transistors' at each corner before any sweep is
       recorded (``make sweeps`` stops when a row of the model bench misses).
     - bench model at every corner: rows model_iip3_m15 and model_iip3_m10
       (model IIP3 within 1 dB of the transistors' at -15 and -10 dBm; worst
       -0.33 dB at ss_cold) and row model_iip3; the planted fault
       ifbuf_sink_width, which starves the sinks and must fail row
       model_iip3
   * - 11
     - The RF input is DC-coupled, so a differential offset from the driving
       stage is switched to the LO frequency like the pair's own offset, and
       the budget left no room for it.
     - serious
     - The pin table limits the driver's differential offset to 1 mV, and a
       project row runs the feed bench with +1 mV and -1 mV at every corner.
       The second-order IF filter of finding 17 gives the margin that the
       first cut lacked.
     - row lo_feedthrough_offset, 60 samples at every corner (worst
       -35.0 dBc at ff_hot, sample 10)

4. Review of the first cut
==========================

The first cut (every block on transistors, schematic, three corners) was read
as at a design review, with extra runs at 60 mismatch samples and across the
IF band. The failing cases below are those runs' figures on the first cut's
schematic. The fixes were made in the corners step, and the runs that cover
them are on the current circuit with the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - On 60 fixed-seed samples the worst LO feedthrough was -31.9 dBc at
       ff_hot, and -29.4 dBc with -1 mV of driver offset (sample 44), a miss.
       20 samples had hidden it, and a re-ordered netlist moved the worst of
       20 from -29.1 to -35.5 dBc. The follower bootstrapped its gate, so the
       IF buffer's RC filtered little at 0.9 GHz.
     - serious
     - The locked row takes 60 samples. The IF buffer input became a
       unity-gain Sallen-Key section whose 1 pF feedback capacitor loads the
       load node fully only above the IF (design notes, section 4.1). The
       offset bench splits the input offset by source.
     - rows lo_feedthrough (-38.9 dBc) and lo_feedthrough_offset
       (-36.2 dBc), 60 samples at every corner; row offset_sigma
   * - 13
     - The load nodes carried about 1.2 pF at ss_cold, mostly the bleed
       drains, which put the first IF pole near 210 MHz. test_gain was
       +1.35 dB at ss_cold, and the gain at IF 200 MHz was 1.3 dB below the
       gain at 100 MHz at tt (1.7 dB at ss_cold).
     - serious for test_gain
     - CF was removed (the feedback capacitor shunts the sum products
       instead), the followers lost their body effect, and the second pole
       gained a low-loss passband. The IF band is printed on transistors.
     - row test_gain at every corner (+1.09 dB at ss_cold) and at the slow
       hot crossing (row test_gain_ss_hot, +1.31 dB); bench ifband, whose
       200 MHz figure (-1.47 dB at ss_cold) misses the project's 1 dB aim
       and is listed in pending
   * - 14
     - Gain at 1.4 GHz was +1.6 to +2.1 dB over the corners before the
       drawn core's wiring was extracted.
     - serious for the extracted rows
     - The followers sit in isolated p-wells with their bodies on their
       sources (+0.95 dB), and the bleed sources moved to L 0.35 with a
       lower current (+0.8 dB at ff_hot).
     - rows gain and main_corners on the extracted core (worst +2.97 dB at
       ff_hot, +2.35 dB at the lowest crossing)
   * - 15
     - The LO buffer's output common-mode loop is a feedback amplifier, and
       no row judged its stability.
     - serious (specification)
     - Locked row lo_cm_stability. The cmloop bench measures the loop by
       Tian's method at the error amplifier's sense gate, with every load
       in place.
     - row lo_cm_stability at every corner (87.2 to 88.4 degrees) and at
       every crossing (at least 86.2 degrees)
   * - 16
     - The reference moves every bias current from about 0.7 (ss_cold) to
       1.5 (ff_hot) of tt, so power at the fast corner is well above the tt
       figure.
     - minor (the power row is at tt)
     - The datasheet gives power at every corner.
     - power bench at tt (41.6 mW, row power), and at ss_cold and ff_hot
       outside the row (27.9 and 63.8 mW)

5. Review of the plan for the corners and the drawn core
========================================================

One reviewer read the revised plan, the circuits and the benches for faults
between the next steps' parts, by hand arithmetic and no simulation, except
where a case names a run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A MIM at the follower gate behind 840 ohm, driven from the load
       node's 500 ohm, interacts with the first section, so the poles cannot
       be placed together. With 2.2 kohm and 35 fF the worst of 60 samples
       at ff_hot was -37.0 dBc but the gain at 100 MHz fell 0.8 dB and
       test_gain reached +2.3 dB at ss_cold. The filter bought about 6 dB at
       0.9 GHz per dB at 100 MHz.
     - serious
     - No series resistor was raised. The 100 MHz loss was won back first
       (followers without body effect, CF removed), and the second pole is
       a Sallen-Key section. Bench iffilter gives 20.0 dB of rejection at
       0.9 GHz against 100 MHz at tt and 15.1 dB at ff_hot, against 11.7
       and 9.7 dB for the first cut, while the loss at 100 MHz fell from
       0.50 to 0.28 dB at tt.
     - feed and test benches at 60 samples and every corner, as in finding 12
   * - 18
     - With the tail split off the drawn core, its 6 mA strap (ff_hot) is
       unmodelled in a capacitance-only extraction, and 1.3 ohm takes all
       8 mV of M7's headroom at ff_hot and an RF common mode of 1.05 V.
     - serious
     - The drawn core keeps the tail. Six 3 um metal3 straps join the three
       tail rows to a metal2 and metal3 strap under the Rs row.
     - row headroom_m7 on the extracted core (92.1 mV at ss_cold and
       1.05 V).
       The extraction holds no wire resistance, so the strap's drop is not
       simulated.
   * - 19
     - A core "alone" without its tail and bleed needs ideal sources at its
       ports, which remove the bleed's IIP3 limit and its output resistance.
     - serious
     - The whole mixer_core is drawn. The core bench drives it from bench
       sources, loads it with the IF buffer and biases it from the
       reference itself (a fixed 50 uA read its IIP3 1.4 dB high at
       ss_cold).
     - row core_iip3 of signoff/mixer_core.toml (worst +9.49 dBm at
       ss_cold)
   * - 20
     - Extracted devices are renumbered, so the @m probes of main, ip3 and
       noise void every run once the layout key is set.
     - serious
     - The benches read labelled nets and take Vds, Vdsat and the quad
       currents from probe devices in the bench whose terminals follow the
       core's nets. A unit test checks that the probes equal the core's
       devices and that no deck reads a device inside the core.
     - every whole-circuit row on the extracted core; tests/test_probes.py,
       which caught a bleed probe left at L 0.25 after the bleed moved to
       L 0.35
   * - 21
     - The model's load is linear, but at ss_cold the bleed sources leave
       saturation about 2 dB above -15 dBm, so a cubic fitted at -15 dBm
       sweeps wrong above it. The IF poles fitted apart lose their
       interaction and miss the droop at IF 200 MHz by about 0.9 dB.
     - serious for the recorded sweeps
     - The model's load has a smooth current limit, a fourth-order knee
       fitted with the cubic term to the transistors' load-node IIP3 at
       -15 and -10 dBm in the two-tone runs of the core. The load node, the
       IF filter and CK are one coupled ladder, fitted from one AC run of the
       core and the IF buffer. The model is compared at -10 dBm and at IF
       50 and 200 MHz too.
     - bench model at every corner: row model_iip3_m10 (worst -0.13 dB at
       tt), rows model_if50 and model_if200 against the ifband deck
       (model within 0.3 dB; worst -0.08 dB at ss_cold for 200 MHz), and
       model_gain (worst +0.34 dB at ss_cold)
   * - 22
     - The stretch row iip3_stretch misses at tt and ss_cold but is printed
       only as a note of the sign-off run; signoff/pending does not list it
       and no attempt is recorded.
     - serious (record)
     - The row is listed in signoff/pending under iip3_stretch with its best
       figure. The ip3 bench prints the IIP3 of the gm current and of the
       quad current beside the load nodes and the pins, and the split and
       three attempts are in the design notes, section 4.6.
     - signoff/pending, printed by every run; row iip3_stretch, now met at
       the three corners (worst +10.25 dBm at ss_cold at 1.10 V, +10.11 dBm
       at 1.15 V; design notes, section 4.7), with the crossings below
       +10 dBm under iip3_crossing_aim
   * - 23
     - A bank switch at the RF common mode sized to 3% of its leg leaves
       about 1 pF on each gate node, which costs code 0 2.4 to 4.6 dB over
       the RF band, and its resistance moves about 2 to 1 over the corners.
     - serious
     - The legs are AC-coupled to NMOS switches at VSS, whose gate level a
       replica loop in bank_bias sets so that a switch finger holds the
       resistance of a res_high_po copy, and each leg's MIM is a stacked
       MIM1 and MIM2 with the switch node on the outer plates. The open bank
       costs code 0 0.10, 0.16 and 0.24 dB at 1.0, 1.4 and 1.8 GHz at tt
       with Rsh at 250 ohm a side (design notes, section 7.9), and the loop
       has its own stability row.
     - rows test_gain_ss_hot (+1.26 dB against 1.5 dB), step_code1 to
       step_code3 at both ends of the RF common-mode window, and
       bank_loop_stability; the open bank's cost from band runs with and
       without the bank's devices (design notes, section 7.3)
   * - 24
     - A decoder placed in the sequencer's block is held in reset by
       TEST_EN and has no clock in normal operation, so a registered decoder
       holds code 0 in every code. Test mode entered in code 3 reads 9 dB
       low.
     - serious
     - The decoder (rtl/gain_decoder.sv) is combinational, written as logic
       equations of GAIN[1:0] and TEST_EN, and forces code 0 while TEST_EN
       is high. It sits in the logic block that the OpenROAD flow builds.
       Its testbench checks every code with TEST_EN low and TEST_CLK
       stopped, and every code on every step of a running test sequence. A
       copy registered on TEST_CLK and reset by TEST_EN fails it in 51 of
       67 checks, and is kept as the planted fault decoder_registered. The
       whole-circuit benches of codes 1 to 3 drive GAIN through the logic
       block's RTL in d_cosim.
     - rows decoder_bench and decoder_checks (0 failures in 67 checks),
       logic_reset over the decoder's outputs, the flow rows of the logic
       block, test_gain_gain3 (the test-mode run with GAIN held at 3), and
       the code rows of benches codes, settle, ip3codes, bandcodes and
       feedcodes
   * - 25
     - The bank's conductances are DC values, but the step is measured at
       1.4 GHz, where the gate capacitance loads code 0 more than code 3, so
       the steps come out about -2.9, -5.8 and -8.8 dB.
     - serious
     - The legs were sized from a fit of the gate node to the steps at
       1.4 GHz, first on the schematic and then on the extracted core,
       whose parasitics moved the steps by up to 0.3 dB (design notes,
       sections 7.2 and 7.5).
     - rows step_code1 to step_code3, extracted core, at every corner and
       both ends of the RF common-mode window
   * - 26
     - The IIP3 plan's levers spend headroom that ff_hot lacks: more Rs
       takes half of M7's 56 mV, and 20% more tail leaves M7 near 10 mV at
       ff_hot and costs 1.4 mW of the 2.4 mW left at tt.
     - serious
     - A threshold-referenced loop biases the core and the IF buffer first
       (0.96 of tt at ss_cold and 1.04 at ff_hot, bench startup), which
       raised M7's worst headroom from 56 to 139 mV at ff_hot. Only then was
       more core current spent, 7.5% (15% left M7 47.8 mV at the crossing
       of ss, -20 C and low passives), and the Rs lever was not used.
     - rows headroom_m7 (worst 93 mV at ss_cold, 1.05 V),
       headroom_m1_ff_low_supply and headroom_m2_ff_low_supply (worst
       71 mV), and power (42.6 mW at tt, with the bank); make crossings
       (design notes, section 5)

6. Review of the gain-control release
=====================================

The release with the attenuator bank was read as at a design review and run
on a clean clone. Cases 27 to 31 are entered below. Case 31 has three
parts: the IIP3 trade's budget, which the release with Rsh at 250 ohm a side
covers, and the LO buffer's swing floor and the IF buffer's well junctions,
which were closed when those blocks were drawn. Cases 28 to 30 belong to
the drawing of the buffers and were entered with that work.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - ``make``, the README's command that runs the whole circuit, fails on
       a fresh clone: bench main simulates the drawn core's extraction,
       which only ``make layout`` wrote, and CI ran only ``make test``.
     - serious (first use)
     - Target main depends on the layout and the logic image, and
       ``.ci/run`` runs ``make`` before ``make test``.
     - ``.ci/run`` on a clean clone of commit 720a325 with an empty HOME,
       which ran both commands and passed in 1044 s
   * - 31
     - The IIP3 trade's budget was set on corner figures, while the
       crossings are worse: the worst IIP3 crossing over the RF common-mode
       window was +7.58 dBm (ff, 1.71 V, 85 C, passives high) against
       +8.31 dBm at the worst corner, and M7's least headroom 58.5 mV (ss,
       1.89 V, -20 C, passives low), which leaves about 3.5 ohm of Rs. The
       LO buffer's row compared a 1.7 GHz swing with a 1.3 GHz table, and a
       gain comparison cannot show the IF buffer's well junctions, which
       Magic extracts at about 61 fF against 160 fF from the kit's model.
     - serious
     - The trade was held to floors at the corners and at the crossings
       (gain at least +1.0 and +0.5 dB, noise estimate at most 18.5 dB) and
       spent 3 ohm of Rs, so M7 keeps 53.2 mV at its crossing. The noise
       floor, which ``make crossings`` did not run until this release, bound
       first: +10.11 dBm at ss_cold with 18.43 dB of noise estimate at the
       slow hot crossing. The IIP3 stretch is judged at the
       corners, the crossings are printed by ``make crossings``, and a
       crossing below +10 dBm is listed in signoff/pending as a project aim.
       Both crossings are rows of signoff/mixer.toml on two corners of
       their own, where every row of the specification also runs. The LO
       buffer's floor was set from its schematic's own swing at 1.7 GHz
       into the extracted quad gates, less 10%, before it was drawn. The
       IF buffer's junctions are printed against the kit's pw2dn and ps2dn
       models at the drawn area, perimeter and bias, and the shortfall
       (48 fF from each IF pin to VDD, 10 fF from VDD to VSS) is added to
       the netlist that every configuration simulates.
     - rows iip3_ff_rc_high_low_supply and
       headroom_m7_ss_rc_low_high_supply, iip3_stretch at the three
       corners, ``make crossings`` (design notes, sections 4.7 and 5);
       rows lo_swing_tt, lo_swing_ss_cold and lo_swing_ff_hot of
       signoff/lo_buffer.toml, and tests/test_well_junctions.py with the
       table of design notes, section 8.3
   * - 28
     - Drawing a block disarms a planted fault that patches its
       schematic, because the benches then simulate the unpatched
       extraction. ifbuf_sink_width was one.
     - serious
     - The IF buffer's layout script reads the sinks' W, L and nf from the
       schematic's XMSP line, so the patch changes both views and LVS
       still matches. The fault is built with ``make layout``. The LO
       buffer's new fault shortens its sense divider in both views.
     - faults of signoff/mixer.toml (ifbuf_sink_width fails model_iip3),
       signoff/if_buffer.toml (fails ifbuf_gain) and
       signoff/lo_buffer.toml (lo_sense_divider_length fails
       lo_swing_ss_cold)
   * - 29
     - Benches found devices by instance name (XMAMPS, XMREP and the IF
       buffer's XRP), which extraction renumbers.
     - serious
     - tools/netlist_probe.py finds the loop amplifier's input by gate
       cm_sense and the replica by gate VON and drain rsw, and stops on
       none or several. The noise bench shows poly noise on a
       res_high_po of its own.
     - tests/test_netlist_probe.py on extracted cases; rows
       lo_cm_stability, bank_loop_stability and poly_thermal_noise with
       the LO buffer drawn
   * - 30
     - The core bench included the IF buffer's schematic and drove the
       quad with LO edges measured on the schematic LO buffer.
     - serious
     - signoff/mixer_core.toml takes the IF buffer through its extracted
       netlist with its layout key, and the core bench's LO sources were
       set again from bench lodrive on the drawn LO buffer. The estimates
       between blocks in cells/mixer_top.spice stay until a drawn top is
       simulated.
     - core_iip3 (design notes, section 8.5); main and band rows before
       and after each drawing (design notes, section 8.6)
   * - 32
     - Bench ip3codes read 20 ns after the legs closed, before they settled.
     - serious for the recorded figures
     - The bench reads 220 to 270 ns; figures and explanation restated.
     - row iip3_codes (design notes, section 7.9)
