# The flow repairs both corners in one session, where the divided word clock takes the slow corner's
# latency up to its divider at the fast corner too. Sign-off timing loads one corner at a time, from
# STA_LIB_FILES, on the routed design in STA_RESULTS.
foreach lib_file $::env(STA_LIB_FILES) {
  read_liberty $lib_file
}
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_RESULTS)/6_final.sdc
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# SLACK
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_tns -digits 2
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2

# CHECKS LEFT OUT
report_check_types -max_slew -max_capacitance -violators
check_setup -verbose
