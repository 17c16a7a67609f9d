# Routed jorsa_sar with its constraints and parasitics, for time_corner.tcl and power.tcl

foreach name [concat {JORSA_ODB JORSA_SPEF JORSA_LIBERTY JORSA_SDC JORSA_REPORT} $jorsa_inputs] {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "[file tail [info script]]: $name is not set"
  }
}

read_liberty $::env(JORSA_LIBERTY)
read_db $::env(JORSA_ODB)
set ::clock_tree_built 1
read_sdc $::env(JORSA_SDC)
read_spef $::env(JORSA_SPEF)
