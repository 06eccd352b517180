# the stock repair is skipped, so the SDC is read again on the built tree
set ::clock_tree_built 1
read_sdc $::env(AKACAT_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
