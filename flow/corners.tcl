# worst slack of each corner, antenna and unrouted nets of the final layout, for flow/figures.py
# Runs in the flow's final session, with its SPEF and the SDC's derates loaded.
set report [open $::env(REPORTS_DIR)/6_scrib_corners.rpt w]

foreach corner $::env(CORNERS) {
  puts $report [format "setup_slack_%s_ns = %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "hold_slack_%s_ns = %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

puts $report "antenna_nets = [check_antennas]"

# a signal net with two pins or more and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] ne "SIGNAL" } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts $report "unrouted_nets = $unrouted"

close $report
