read_liberty $::env(CORNER_LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb

# PARASITICS
# OpenRCX has one rule set for IHP, so it is scaled by 11%, up at the slow corner and down at the
# fast one.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set factor $::env(CORNER_RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# CONSTRAINTS
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

# REPORTS
report_checks -path_delay max -group_path_count 3 -digits 4 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -digits 4 -format full_clock_expanded
report_check_types -violators
