# Antenna check of the routed jorsa_sar, run by run_flow.sh

if {![info exists ::env(JORSA_ODB)]} {
  error "check_antennas: JORSA_ODB is not set"
}
read_db $::env(JORSA_ODB)
set count [check_antennas]
if {![string is integer -strict $count]} {
  error "check_antennas: no count returned"
}
puts "antenna_violations = $count"
