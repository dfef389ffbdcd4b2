# Port delays count from the mean arrival of the built tree, so the SDC is read again
# before the timing repair that the CTS stage skipped.
set ::clock_tree_built 1
read_sdc $::env(CONSTRAINT_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
