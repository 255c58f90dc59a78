read_db $::env(FINAL_ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
if {[info exists ::env(FINAL_SPEF)]} {
  read_spef $::env(FINAL_SPEF)
} else {
  estimate_parasitics -placement
}

# recovery and removal of the reset synchronisers count with setup and hold
set sta_recovery_removal_checks_enabled 1

sta::redirect_file_begin $::env(REPORT)
foreach {check delay} {setup max hold min} {
  sta::report_line "== $check"
  report_checks -path_delay $delay -group_path_count 3 -endpoint_path_count 1 \
    -format full_clock_expanded -digits 4
  sta::report_line "worst_slack_$check = [format %.4f [sta::worst_slack -$delay]]"
}
sta::report_line "== constraints"
check_setup -verbose
sta::redirect_file_end
