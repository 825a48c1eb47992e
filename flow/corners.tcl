# Sirdop controller: per-corner timing of the routed design. Sourced by the stock flow at the end
# of its final report (POST_FINAL_REPORT_TCL), so it times what the flow timed: the routed
# database, the extracted parasitics, the SDC as carried through every stage, propagated clocks.
# The flow's own report gives the worst over both corners; this one gives each corner alone:
# the timer's check of the constraints, the worst slack of every path group (setup and recovery
# under max, hold and removal under min), then the worst paths in full. sirdop.flow reads it.
set rpt $::env(REPORTS_DIR)/6_corners.rpt
file delete -force $rpt
proc corners_puts { rpt text } {
  set f [open $rpt a]
  puts $f $text
  close $f
}
# Constraints that leave something out: unconstrained endpoints, pins without input or output
# delay, unclocked registers, loops. An empty section is a clean one; sirdop.flow fails otherwise.
corners_puts $rpt "Setup check:"
check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay -no_clock \
  -multiple_clock -loops -generated_clocks >> $rpt
corners_puts $rpt "End of setup check"
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    corners_puts $rpt "Corner: $corner"
    corners_puts $rpt "Check: $check"
    report_checks -scenes $corner -path_delay $check -format slack_only >> $rpt
    corners_puts $rpt "End of check"
  }
}
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    corners_puts $rpt "\nWorst paths: $corner $check"
    report_checks -scenes $corner -path_delay $check -group_path_count 1 \
      -fields {slew cap fanout} -format full_clock_expanded >> $rpt
  }
}
# The constraints as the timer holds them now (derates included): what the slacks above applied
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_corners.sdc
