# Timing repair after the clock tree

# Reload the constraints against the built tree
set ::clock_tree_built 1
source $::env(SAR_CONTROL_SDC)

# Size up the gates on the clock path of the loop's pairs, from each group's gate back to valid.
# valid gets no tree, and the resizer leaves a clock net's cells at the size that synthesis
# gave them, which is the smallest.
proc size_up {gate} {
  set master [get_property $gate ref_name]
  regsub {_[0-9]+$} $master _4 stronger
  set cells [get_lib_cells -quiet */$stronger]
  if {$stronger eq $master || ![llength $cells]} return
  puts "sizing [get_full_name $gate] from $master to $stronger"
  replace_cell $gate [lindex $cells 0]
}

set pending {}
foreach gate [get_cells -quiet {step_gates*}] {
  lappend pending [get_nets -of_objects [get_pins -of_objects $gate -filter "direction == output"]]
}
if {![llength $pending]} {
  error "no clock gate of the loop to size"
}
set seen {}
while {[llength $pending]} {
  set net [lindex $pending 0]
  set pending [lrange $pending 1 end]
  foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {
    set gate [get_cells -of_objects $pin]
    set name [get_full_name $gate]
    if {$name in $seen || [regexp {__(df|dl)} [get_property $gate ref_name]]} continue
    lappend seen $name
    size_up $gate
    foreach input [get_pins -of_objects $gate -filter "direction == input"] {
      if {[sta::is_clock $input]} { lappend pending [get_nets -of_objects $input] }
    }
  }
}

# Repair and legalise, with the parasitics of the new sizes
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
