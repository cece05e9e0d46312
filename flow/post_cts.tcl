# Port budgets count from the built tree, so the SDC is read again before the timing repair that CTS skipped.
set ::clock_tree_built 1
source $::env(FOSSA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
