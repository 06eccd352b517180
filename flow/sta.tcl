# one corner a session, on the routed database and its extraction
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(STA_SPEF)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# thermometer register (falling clk_cmp) into the rising clk registers
report_checks -from [get_clocks clk_cmp] -to [get_clocks clk] -path_delay min_max -format full_clock_expanded -digits 4

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
