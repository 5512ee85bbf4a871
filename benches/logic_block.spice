* ==============================================================================
* logic_block.spice : logic block RTL in d_cosim, sequencer and gain decoder
* ==============================================================================
* The including deck drives test_clk, test_en, gain1 and gain0. The logic
* block drives LO_SEL, TEST_P, TEST_N and the leg enables, from the image that
* make rtl builds.
Abridgein  [test_clk test_en gain1 gain0] [clk_d en_d gain1_d gain0_d] to_logic
Alogic     [clk_d en_d gain1_d gain0_d] [lo_sel_d test_p_d test_n_d leg_c_d leg_b_d leg_a_d] logic
Abridgeout [lo_sel_d test_p_d test_n_d leg_c_d leg_b_d leg_a_d] [lo_sel test_p test_n leg_on_c leg_on_b leg_on_a] to_analog
.model to_logic  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model logic     d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/mixer_logic.vvp"]
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n)
