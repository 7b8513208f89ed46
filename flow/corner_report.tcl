# ---------------------------------------------------------------------------
# corner_report.tcl  worst setup and hold slack at each corner
# ---------------------------------------------------------------------------

# The stock final report gives the worst slack over both corners only.
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
set handle [open $filename w]
close $handle

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $filename a]
        puts $handle "corner $corner $check"
        close $handle
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $filename
    }
}
