source [file join [file dirname [info script]] design.tcl]

# PARASITIC ANNOTATION
# The tree's dummy clock loads (clkload*) drive no net, so extraction has nothing for
# them. Every other driver listed as unannotated is counted.
proc drives_net {name} {
  set pin [get_pins -quiet [string map {[ \\[ ] \\]} $name]]
  if {$pin eq ""} {
    return 1
  }
  return [expr {[$pin net] ne "NULL"}]
}

sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set missing 0
foreach line [split $annotation "\n"] {
  if {[regexp {^ (\S+)$} $line -> name] && [drives_net $name]} {
    incr missing
  }
}
set report [open $::env(TIMING_ANNOTATION) w]
puts -nonewline $report $annotation
puts $report "Found $missing unannotated drivers of a net."
close $report

# CHECKS
# the reset is asynchronous, so recovery and removal count with setup and hold
set sta_recovery_removal_checks_enabled 1
report_checks -path_delay $::env(TIMING_DELAY) -group_path_count 1000 -endpoint_path_count 1 \
  -digits 4 > $::env(TIMING_REPORT)
