# Routed block timing at one corner

foreach name {FLOW_CORNER FLOW_LIBERTY FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "sta.tcl: $name is not set"
  }
}
set corner $::env(FLOW_CORNER)
set report $::env(FLOW_REPORT)
puts "timing the routed block at the $corner corner"

# Load the corner's Liberty alone, then the routed block
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# Read the constraints before the parasitics, so the port loads are annotated
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc write_lines {report mode lines} {
  set stream [open $report $mode]
  puts $stream [join $lines \n]
  close $stream
}

# Write both checks, each ending with its worst slack
puts "writing $report"
write_lines $report w [list "corner $corner" "liberty $::env(FLOW_LIBERTY)" "parasitics $::env(FLOW_SPEF)"]
foreach {check side} {setup max hold min} {
  write_lines $report a [list "== $check"]
  report_checks -path_delay $side -format full_clock_expanded -fields {slew cap fanout} -digits 4 >> $report
  report_worst_slack -$side -digits 4 >> $report
}
write_lines $report a {{== unconstrained}}
check_setup -verbose -unconstrained_endpoints >> $report
