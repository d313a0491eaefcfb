# The flow's own reports give the worst slack over both corners together, so each corner is
# timed here on the routed database and the flow's extraction, with the block's SDC.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
source $::env(KAYTRIM_SDC)

set slack_report $::env(REPORTS_DIR)/7_corner_slack.rpt
set path_report $::env(REPORTS_DIR)/7_corner_paths.rpt
close [open $slack_report w]
close [open $path_report w]

proc append_line { file text } {
  set channel [open $file a]
  puts $channel $text
  close $channel
}

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    append_line $slack_report "corner $corner $delay"
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $slack_report

    append_line $path_report "corner $corner $delay"
    report_checks -path_delay $delay -scenes $corner -group_path_count 3 \
      -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $path_report
  }
}
append_line $slack_report "end"
