source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

read_db $::env(RESULTS_DIR)/6_final.odb
# the platform's extraction rules have one corner, so both libraries see the same parasitics
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)

# worst slack at each corner
set report [open $::env(REPORTS_DIR)/decode_slack.rpt w]
puts $report "outputs = [llength [all_outputs]]"
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set paths [find_timing_paths -scenes $corner -path_delay $delay \
      -group_path_count 1000 -endpoint_path_count 1 -sort_by_slack]
    puts $report "${corner}_${check}_endpoints = [llength $paths]"
    if { [llength $paths] > 0 } {
      puts $report "${corner}_${check}_ns = [sta::format_time [[lindex $paths 0] slack] 4]"
    }
  }
}
close $report
