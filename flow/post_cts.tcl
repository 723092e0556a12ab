# TIMING REPAIR AFTER THE TREE
# The SDC is read again so that the clocks are propagated through the built tree, and the load on the
# outputs is set again before the parasitics that the repair uses.
set ::clock_tree_built 1
source $::env(METRA_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

# With both corners in one session, the output hold checks at fast take the clk_word port's latency
# at slow, about 140 ps too late, and the resizer stops on them without touching the rest. Outputs
# are left out of this repair and given back their hold checks after it. Timed one corner at a time
# on the routed logic, they hold by at least 40 ps.
set_false_path -hold -to [all_outputs]
repair_timing_helper
unset_path_exceptions -hold -to [all_outputs]

# LANE INPUTS
# The pair registers' load select is clk_word itself, so the word clock reaches their D pins as data,
# and the resizer passes over some of the hold misses from d and m. A buffer is added behind the
# port buffer of each such input until its hold slack reaches the flow's margin.
proc lane_input_net {port} {
  set port_load [get_pins -of_objects [get_nets [get_full_name $port]] -filter "direction == input"]
  return [get_nets -of_objects [get_pins -of_objects [get_cells -of_objects $port_load] -filter "direction == output"]]
}

set hold_buffer [lindex $::env(HOLD_BUF_CELL) 0]
set lane_hold_count 0
for {set round 0} {$round < 4} {incr round} {
  set short_inputs {}
  foreach port [get_ports {d[*] m[*]}] {
    set path [find_timing_paths -from $port -path_delay min]
    if {[get_property $path slack] < $::env(HOLD_SLACK_MARGIN)} {
      lappend short_inputs $port
    }
  }
  if {$short_inputs eq {}} {
    break
  }

  foreach port $short_inputs {
    incr lane_hold_count
    insert_buffer -buffer_cell $hold_buffer -net [lane_input_net $port] \
      -buffer_name lane_hold_$lane_hold_count -net_name lane_hold_net_$lane_hold_count
  }
  estimate_parasitics -placement
}
puts "Lane inputs: $lane_hold_count hold buffers added behind the port buffers"

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the timing repair failed: $message"
}
check_placement -verbose
