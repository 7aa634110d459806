# The SDC is read again with the tree in place, so that the output budgets count
# from the registers' mean clock arrival before timing is repaired.
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
estimate_parasitics -placement

# HOLD ON THE COMPARATOR INPUTS
# The tree's latency is longer than a decision stays on therm after the edge.
# repair_timing offers only the library's longest delay cell, which breaks setup at
# the slow corner, so it gives up. Each therm path instead gets the pair of port
# buffer and added delay cell that leaves the most slack on its worse side.
proc margin_left {endpoint} {
  set hold [get_property [lindex [find_timing_paths -path_delay min -to $endpoint] 0] slack]
  set setup [get_property [lindex [find_timing_paths -path_delay max -to $endpoint] 0] slack]
  return [expr {min($hold - $::env(HOLD_SLACK_MARGIN), $setup - $::env(SETUP_SLACK_MARGIN))}]
}

proc try_cells {endpoint buffer added best} {
  set cells {sg13g2_buf_1 sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1}
  foreach cell $cells {
    replace_cell $buffer $cell
    foreach extra [expr {$added eq "" ? {{}} : $cells}] {
      if {$extra ne ""} { replace_cell $added $extra }
      estimate_parasitics -placement
      set left [margin_left $endpoint]
      if {$left > [lindex $best 0]} { set best [list $left $cell $extra] }
    }
  }
  return $best
}

foreach port [get_ports {therm[*]}] {
  set loads [get_pins -of_objects [get_nets [get_full_name $port]] -filter "direction == input"]
  if {[llength $loads] != 1} continue
  set buffer [get_full_name [get_cells -of_objects $loads]]
  set cell [get_property [get_cells $buffer] ref_name]
  if {![string match sg13g2_buf_* $cell]} continue
  set net [get_nets -of_objects [get_pins $buffer/X]]
  set flops [get_pins -of_objects $net -filter "direction == input"]
  if {[llength $flops] != 1} continue
  set endpoint [get_full_name $flops]
  set best [list [margin_left $endpoint] $cell {}]
  if {[lindex $best 0] >= 0} continue

  set best [try_cells $endpoint $buffer "" $best]
  set added [insert_buffer -buffer_cell sg13g2_buf_1 -net [get_full_name $net] \
    -buffer_name ${buffer}_delay]
  set added [get_full_name $added]
  set best [try_cells $endpoint $buffer $added $best]
  lassign $best left cell extra
  replace_cell $buffer $cell
  if {$extra ne ""} {
    replace_cell $added $extra
  } else {
    remove_buffers [get_cells $added]
  }
  estimate_parasitics -placement
  puts [format "%s: %s %s, %.3f ns to spare" [get_full_name $port] $cell $extra $left]
}

# REPAIR
repair_timing_helper
detailed_placement
check_placement -verbose
