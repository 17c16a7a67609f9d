# Timing repair on the built tree
# The SDC is read again with the tree marked as built, so that the clocks are
# propagated while the repair runs.
set ::clock_tree_built 1
read_sdc $::env(JORSA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
