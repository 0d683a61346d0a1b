# ----------------------------------------------------------------------------
# corner_slack.tcl    Worst setup and hold paths at each corner
# ----------------------------------------------------------------------------
# Sections start with a line "=== NAME". The check of each corner lists the
# worst path of every path group, recovery and removal included.

set filename $::env(REPORTS_DIR)/6_corner_slack.rpt

proc section { filename name } {
  set out [open $filename a]
  puts $out "\n=== $name"
  close $out
}

close [open $filename w]
section $filename units
sta::redirect_file_append_begin $filename
report_units
sta::redirect_file_end

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    section $filename "$corner $check"
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $filename
  }
}
