# Power of the routed jorsa_sar at the typical corner, run by logic_power.sh

# Design
set jorsa_inputs {JORSA_VCD JORSA_SCOPE}
source [file join [file dirname [info script]] read_design.tcl]

# Activity
# The gate-level dump holds every cell's pins, so every pin must match, or
# the scope or the netlist is wrong.
read_vcd -scope $::env(JORSA_SCOPE) $::env(JORSA_VCD)
sta::redirect_string_begin
report_activity_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp -line {^vcd\s+(\d+)} $annotation -> annotated] || $annotated == 0} {
  error "power: the VCD annotated nothing under scope $::env(JORSA_SCOPE)"
}
if {![regexp -line {^unannotated\s+(\d+)} $annotation -> unannotated]} {
  error "power: no count of unannotated pins"
}
if {$unannotated > 0} {
  error "power: $unannotated pins have no activity in the VCD:\n$annotation"
}

# Power
# design_power gives the total, then the sequential, combinational, clock,
# macro and pad groups, each as internal, switching, leakage and total.
report_power -digits 6 > $::env(JORSA_REPORT)
set groups [sta::design_power [sta::cmd_scene]]
if {[llength $groups] != 24} {
  error "power: design_power gave [llength $groups] figures, not 24"
}
foreach value $groups {
  if {![string is double -strict $value] || $value < 0} {
    error "power: no power figures"
  }
}
lassign $groups internal switching leakage total
if {$total <= 0} {
  error "power: total power is zero"
}
puts "vcd_annotated_pins = $annotated"
puts [format "logic_sequential_mw = %.6f" [expr {[lindex $groups 7] * 1e3}]]
puts [format "logic_combinational_mw = %.6f" [expr {[lindex $groups 11] * 1e3}]]
puts [format "logic_clock_mw = %.6f" [expr {[lindex $groups 15] * 1e3}]]
puts [format "logic_internal_mw = %.6f" [expr {$internal * 1e3}]]
puts [format "logic_switching_mw = %.6f" [expr {$switching * 1e3}]]
puts [format "logic_leakage_mw = %.6f" [expr {$leakage * 1e3}]]
puts [format "logic_mw = %.6f" [expr {$total * 1e3}]]
