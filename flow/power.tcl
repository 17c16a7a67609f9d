# Power of the routed jorsa_sar at the typical corner, run by logic_power.sh

# Design
set jorsa_inputs {JORSA_VCD JORSA_SCOPE}
source [file join [file dirname [info script]] read_design.tcl]

# Activity
# An RTL dump matches only the ports, and OpenSTA carries their activity
# through the cells. Every port must match, or the scope is wrong.
read_vcd -scope $::env(JORSA_SCOPE) $::env(JORSA_VCD)
sta::redirect_string_begin
report_activity_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp -line {^vcd\s+(\d+)} $annotation -> annotated] || $annotated == 0} {
  error "power: the VCD annotated nothing under scope $::env(JORSA_SCOPE)"
}
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if {[llength [get_ports -quiet $name]] > 0} {
    error "power: port $name has no activity in the VCD"
  }
}

# Power
report_power -digits 6 > $::env(JORSA_REPORT)
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
foreach value [list $internal $switching $leakage $total] {
  if {![string is double -strict $value] || $value < 0} {
    error "power: no power figures"
  }
}
if {$total <= 0} {
  error "power: total power is zero"
}
puts "vcd_annotated_pins = $annotated"
puts [format "logic_internal_mw = %.6f" [expr {$internal * 1e3}]]
puts [format "logic_switching_mw = %.6f" [expr {$switching * 1e3}]]
puts [format "logic_leakage_mw = %.6f" [expr {$leakage * 1e3}]]
puts [format "logic_mw = %.6f" [expr {$total * 1e3}]]
