# Slack, unconstrained endpoints and size of the routed tether_ctrl at the slow and fast
# libraries, with the committed SDC, one "tether-timing" line a figure for benches/flow.py.
# Reads FLOW_RESULTS, SLOW_LIBS, FAST_LIBS and TETHER_SDC from the environment.
foreach name {FLOW_RESULTS SLOW_LIBS FAST_LIBS TETHER_SDC} {
  if {![info exists ::env($name)] || $::env($name) eq ""} { error "timing: $name is not set" }
}
set results $::env(FLOW_RESULTS)
foreach file [list $results/6_final.odb $results/6_final.spef $::env(TETHER_SDC)] {
  if {![file exists $file]} { error "timing: missing $file" }
}

define_corners slow fast
foreach lib $::env(SLOW_LIBS) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIBS) { read_liberty -corner fast $lib }
read_db $results/6_final.odb
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
# the tree is built: the SDC counts port delays from the mean clock arrival
set ::clock_tree_built 1
read_sdc $::env(TETHER_SDC)
set_propagated_clock [all_clocks]

# the derate as the SDC set it
puts "tether-timing derate_pct $derate_pct"

# worst slack of each kind at each corner, in ns
foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  set setup [sta::worst_slack_scene $scene max]
  set hold [sta::worst_slack_scene $scene min]
  puts [format "tether-timing setup_ns %s %.6f" $corner [expr {$setup * 1e9}]]
  puts [format "tether-timing hold_ns %s %.6f" $corner [expr {$hold * 1e9}]]
}

# Unconstrained endpoints: a check pin of a cell (a register's data, reset or clock gate input) or
# an output port whose setup and hold slack are both infinite at both corners has no constraint.
# Outputs of cells that drive nothing (a half adder's unused sum, the clock tree's dummy loads)
# end no path and are counted apart, as are endpoints tied to a constant by a tie cell.
proc infinite {slack} {
  return [expr {$slack eq "INF" || $slack eq "-INF" || abs($slack) >= 1e29}]
}
proc tied {kind pin} {
  if {$kind eq "port"} {
    set net [get_nets -quiet [get_full_name $pin]]
  } else {
    set net [get_nets -quiet -of_objects $pin]
  }
  if {$net eq ""} { return 0 }
  foreach driver [get_pins -quiet -of_objects $net -filter "direction == output"] {
    set cell [get_cells -quiet -of_objects $driver]
    if {$cell ne "" && [string match TIE* [get_property $cell ref_name]]} { return 1 }
  }
  return 0
}
set endpoints 0
set unconstrained 0
set tied_off 0
set dangling 0
# the candidates, each pin once: the timer's endpoints (which leave out an output port with no
# constraint), every register's data and asynchronous pins, and every output port
set candidates [dict create]
foreach pin [concat [sta::endpoints] [all_registers -data_pins] [all_registers -async_pins]] {
  dict set candidates [get_full_name $pin] [list pin $pin]
}
foreach port [all_outputs] { dict set candidates [get_full_name $port] [list port $port] }
dict for {name entry} $candidates {
  lassign $entry kind pin
  if {$kind eq "pin" && [get_property $pin direction] eq "output"} {
    incr dangling
    continue
  }
  incr endpoints
  if {![infinite [get_property $pin slack_max]] || ![infinite [get_property $pin slack_min]]} continue
  if {[tied $kind $pin]} {
    incr tied_off
    puts "tether-timing tied [get_full_name $pin]"
  } else {
    incr unconstrained
    puts "tether-timing unconstrained_pin [get_full_name $pin]"
  }
}
puts "tether-timing endpoints $endpoints"
puts "tether-timing dangling_outputs $dangling"
puts "tether-timing tied_endpoints $tied_off"
puts "tether-timing unconstrained $unconstrained"

# size of the routed logic
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP ENDCAP_PRE}} continue
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts [format "tether-timing cells %d" $cells]
puts [format "tether-timing cell_area_um2 %.3f" $area]
