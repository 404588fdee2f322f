# Routed timing at each corner
# The final report's own checks give the worst path over both corners, so each corner is
# reported here on its own, in the same session and on the same extracted parasitics.
set spef $::env(RESULTS_DIR)/6_final.spef
if {![file exists $spef]} {
  error "corner timing needs the extracted parasitics in $spef"
}
set report $::env(REPORTS_DIR)/6_corners.rpt
set file [open $report w]
puts $file "corner timing of $::env(DESIGN_NAME) on $spef"
close $file

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set file [open $report a]
    puts $file "\n==== corner $corner path_delay $delay"
    close $file
    report_checks -scenes $corner -path_delay $delay -digits 3 -format full_clock_expanded >> $report
  }
}

# Write the constraints as applied, derates included
write_sdc $::env(REPORTS_DIR)/6_corners.sdc
