source $::env(SCRIPTS_DIR)/load.tcl

proc fail {message} {
  puts stderr "report: $message"
  exit 1
}

foreach name {6_final.odb 6_final.sdc 6_final.spef} {
  if {![file exists $::env(RESULTS_DIR)/$name]} { fail "missing $name" }
}

# ROUTING
# The detailed router writes its last violations to this file, empty when
# the design is clean, and the log closes with its completion message.
set drc_report $::env(REPORTS_DIR)/5_route_drc.rpt
set route_log $::env(LOG_DIR)/5_2_route.log
if {![file exists $drc_report] || ![file exists $route_log]} { fail "no detailed routing report" }
set stream [open $route_log]
set log [read $stream]
close $stream
if {![string match "*Complete detail routing*" $log]} { fail "detailed routing did not complete" }
set stream [open $drc_report]
set route_violations [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream

# TIMING
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set period [get_property [get_clocks clk] period]
foreach corner $::env(CORNERS) {
  set setup($corner) [worst_slack -max -corner $corner]
  set hold($corner) [worst_slack -min -corner $corner]
  foreach value [list $setup($corner) $hold($corner)] {
    if {abs($value) > $period} { fail "no constrained path at the $corner corner" }
  }
}

set corners $::env(CORNERS)
foreach corner $corners {
  puts [format "setup_slack_ns_%s = %.4f" $corner $setup($corner)]
  puts [format "hold_slack_ns_%s = %.4f" $corner $hold($corner)]
}
puts "route_violations = $route_violations"
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}[lmap corner $corners { set setup($corner) }]]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}[lmap corner $corners { set hold($corner) }]]]
