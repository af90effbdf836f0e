# Power of the routed tether_ctrl in openroad: the flow's final layout and extracted parasitics at
# one library corner, with the activity of a gate-level simulation read from its VCD. Prints the
# activity annotation and the power report between "tether-power" marker lines, for
# benches/logic_power.py to read.
#   env: FLOW_RESULTS (the flow's results folder), POWER_LIBS (Liberty files), TETHER_SDC (the
#        committed SDC), POWER_VCD and POWER_SCOPE (the VCD and the instance path in it)
foreach name {FLOW_RESULTS POWER_LIBS TETHER_SDC POWER_VCD POWER_SCOPE} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "power: $name is not set" }
}
set results $::env(FLOW_RESULTS)
foreach file [list $results/6_final.odb $results/6_final.spef $::env(TETHER_SDC) $::env(POWER_VCD)] {
  if {![file exists $file]} { error "power: missing $file" }
}

foreach lib $::env(POWER_LIBS) { read_liberty $lib }
read_db $results/6_final.odb
read_spef $results/6_final.spef
# the tree is built: the SDC counts port delays from the mean clock arrival
set ::clock_tree_built 1
read_sdc $::env(TETHER_SDC)
set_propagated_clock [all_clocks]

read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)

# div is held low in standby (the divider is in reset), which benches/logic_power.py checks in
# the VCD. Its clock goes, because openroad counts a clock with no transitions in the VCD at its
# SDC period (1250 ps), which put about 80 uW of counters and tree on a static net.
delete_clock [get_clocks div]

puts "tether-power annotation"
report_activity_annotation
puts "tether-power report"
report_power -digits 6
puts "tether-power end"
