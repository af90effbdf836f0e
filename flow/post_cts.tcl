# Repair setup and hold against the built tree. The port delays count from the mean clock
# arrival, which the SDC can only find once the tree is marked built, so it is read again here.
set ::clock_tree_built 1
read_sdc $::env(TETHER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
