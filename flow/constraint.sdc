# ==============================================================================
# constraint.sdc : timing constraints of the logic block
# ==============================================================================
current_design mixer_logic

set period     100.0
set input_pct  0.20
set output_pct 0.20

create_clock -name test_clk -period $period [get_ports test_clk]

# Port drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Tester strobes
set_input_delay  -clock test_clk -max [expr {$period * $input_pct}] [get_ports test_en]
set_input_delay  -clock test_clk -min 0.0 [get_ports test_en]
set_output_delay -clock test_clk -max [expr {$period * $output_pct}] [all_outputs]
set_output_delay -clock test_clk -min 0.0 [all_outputs]

# test_en is an asynchronous reset whose release two flops retime, so no path from it is timed.
set_false_path -from [get_ports test_en]

# GAIN is a static pin and the decoder has no flop, so its paths are not timed.
set_false_path -from [get_ports {gain[*]}]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05
