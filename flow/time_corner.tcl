# Routed timing of jorsa_sar at one Liberty corner, run by run_flow.sh

# Design
set jorsa_inputs {}
source [file join [file dirname [info script]] read_design.tcl]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Parasitics
# The clock tree's dummy loads drive no net, so they are the only drivers
# allowed to stay without extracted parasitics.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated]
    || ![regexp {Found (\d+) partially unannotated drivers} $annotation -> partial]} {
  error "time_corner: no parasitic annotation report"
}
if {$partial > 0} {
  error "time_corner: $partial drivers partly without parasitics"
}
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} continue
  set net [get_nets -quiet -of_objects [get_pins $name]]
  if {$net ni {"" NULL} && [llength [get_pins -of_objects $net]] > 1} {
    error "time_corner: net of $name has loads but no parasitics"
  }
}

# Constraints
# EN is asynchronous and has no input delay, and cmpclk has a delay bound
# instead of an output delay, so those two checks are left out.
sta::redirect_string_begin
check_setup -verbose -multiple_clock -no_clock -unconstrained_endpoints \
  -loops -generated_clocks
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  error "time_corner: constraints incomplete:\n$problems"
}

# Slack
# cmp reaches a decision latch after the latch opens, so the latch borrows
# time and OpenSTA gives its D a slack of zero. Its true margin is the borrow
# left before it closes, which stands in the setup slack instead. The borrowed
# time itself is carried on to DOUT's flops and timed there.
set setup 1e30
set latch_pins {}
foreach path_end [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
  if {[$path_end is_latch_check]} {
    lappend latch_pins [get_full_name [[$path_end vertex] pin]]
  } else {
    set setup [expr {min($setup, [sta::time_sta_ui [$path_end slack]])}]
  }
}

# A new report frees the paths found above, so each latch is reported after.
set latch_setup 1e30
foreach name $latch_pins {
  sta::redirect_string_begin
  report_checks -to [get_pins $name] -path_delay max -format full
  set text [sta::redirect_string_end]
  if {![regexp {slack \((MET|VIOLATED)\)} $text]} {
    error "time_corner: no setup check at $name"
  }
  regexp {(-?[0-9.]+)\s+slack \(} $text -> slack
  if {$slack >= 0 && [regexp {max time borrow\s+(-?[0-9.]+)} $text -> allowed]
      && [regexp {actual time borrow\s+(-?[0-9.]+)} $text -> borrowed]} {
    set slack [expr {$allowed - $borrowed}]
  }
  set latch_setup [expr {min($latch_setup, $slack)}]
}
set latches [llength $latch_pins]
set setup [expr {min($setup, $latch_setup)}]
if {$latches != 9} {
  error "time_corner: $latches decision latches timed, not 9"
}
set hold [worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    error "time_corner: no constrained path found"
  }
}

# Report
set report $::env(JORSA_REPORT)
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} > $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap fanout} >> $report
report_clock_skew >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

puts [format "latch_setup_slack_ns = %.4f" $latch_setup]
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
