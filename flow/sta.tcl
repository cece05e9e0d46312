foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(FLOW_ODB)

# EXTRACTION
# The platform's rules are nominal only, so wire capacitance is scaled for the corner.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)
adjust_rc -res_factor 1.0 -cc_factor $::env(FLOW_RC_SCALE) -gndc_factor $::env(FLOW_RC_SCALE)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation
set sta_recovery_removal_checks_enabled 1

# A load set after the parasitics is timed wrongly until they are read again.
read_spef $::env(FLOW_SPEF)

# REPORTS
puts "corner = $::env(FLOW_CORNER)"
puts "BEGIN check_setup"
check_setup -verbose
puts "END check_setup"
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
