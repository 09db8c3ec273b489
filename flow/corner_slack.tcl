# Worst paths at each corner

set corner_report [file join $::env(REPORTS_DIR) 6_corner_checks.rpt]
file delete -force $corner_report

# Report each corner on its own, since the flow's own reports give only the worse corner of
# each clock. Every path names its corner.
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock -digits 4 >> $corner_report
  report_checks -path_delay min -scenes $corner -format full_clock -digits 4 >> $corner_report
}
