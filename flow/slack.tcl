# Worst setup and hold slack of the routed decoder at one corner
foreach name {CORNER LIBERTY ODB SPEF SDC REPORT} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "slack.tcl: $name is unset"
  }
}

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# Every group must have a path, so a port that lost its constraint shows as an
# error rather than as a missing, infinite slack.
proc worst_slack { delay args } {
  set worst ""
  foreach path [find_timing_paths -path_delay $delay -sort_by_slack {*}$args] {
    set slack [$path slack]
    if { $worst == "" || $slack < $worst } {
      set worst $slack
    }
  }
  if { $worst == "" } {
    return "none"
  }
  return [sta::format_time $worst 4]
}

set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
foreach {check delay} {setup max hold min} {
  puts $report "$check all [worst_slack $delay]"
  puts $report "$check from_inputs [worst_slack $delay -from [all_inputs -no_clocks]]"
  puts $report "$check to_outputs [worst_slack $delay -to [all_outputs]]"
  puts $report "$check between_registers\
    [worst_slack $delay -from [all_registers] -to [all_registers]]"
}

# unconstrained endpoints, ports without delays, loops and the like
set problems [sta::check_timing_cmd 1 1 1 1 1 1 1]
puts $report "timing_problems [llength $problems]"
foreach problem $problems {
  puts $report "problem [lindex $problem 0]"
}
close $report
