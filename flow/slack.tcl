# Derated slack of the routed trim register

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

# read the design's own constraints, which carry the 5 % derate
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# report each corner alone
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set report $::env(REPORTS_DIR)/slack_${corner}_${delay}.rpt
    puts "writing $report"
    sta::redirect_file_begin $report
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3
    sta::redirect_file_end
  }
}
