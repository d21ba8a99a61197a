read_db $::env(ROUTED_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc $::env(KHUREP_SDC)
set_propagated_clock [all_clocks]

# EXTRACTION
# The platform's rules hold the nominal wiring only, so each corner scales them by its own factor.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set factor $::env(RC_FACTOR)
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# PATHS
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# WORST SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
