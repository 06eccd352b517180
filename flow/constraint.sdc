current_design akacat_logic

set clk_period 5.0

# clocks
create_clock -name clk -period $clk_period [get_ports clk]
# clk_cmp is clk behind the comparators' clock driver, about 0.3 ns late
create_clock -name clk_cmp -period $clk_period \
  -waveform [list 0.3 [expr {0.3 + $clk_period / 2}]] [get_ports clk_cmp]
# propagated once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# comparator decisions, which follow the rising clk_cmp at the comparators by
# 1.8 ns at most and hold until the next one
set_input_delay -clock clk_cmp -max 1.8 [get_ports {thermo[*]}]
set_input_delay -clock clk_cmp -min 0.1 [get_ports {thermo[*]}]

# rst_n is released asynchronously, so its tree is only bounded to one period
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# outputs settle by mid-cycle, leaving the slices 2.5 ns of the discarded cycle before the next rising clk_cmp
set outputs [get_ports {dout[*] cal cal_done en_in[*] en_ref[*]}]
set_output_delay -clock clk -max [expr {$clk_period / 2}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
