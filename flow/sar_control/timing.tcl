# Routed sar_control, worst slack at each corner

# Load the routed block
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/5_route.odb

# Extract the routed wiring
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/5_route.spef
read_spef $::env(RESULTS_DIR)/5_route.spef

# Constrain against the built tree
set ::clock_tree_built 1
source $::env(SAR_CONTROL_SDC)
check_setup -verbose

# Report the worst paths
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    report_checks -corner $corner -path_delay $side -format full_clock_expanded \
      -fields {slew cap} -digits 3 > $::env(REPORTS_DIR)/routed_${corner}_${side}.rpt
  }
}

# Worst slack of the paths that one clock captures, at one corner
proc domain_slack {clock corner side} {
  set slacks {}
  foreach path_end [find_timing_paths -corner $corner -path_delay $side -to [get_clocks $clock] \
      -group_path_count 1000 -sort_by_slack] {
    lappend slacks [get_property $path_end slack]
  }
  if {![llength $slacks]} {
    error "no constrained path of $clock at the $corner corner"
  }
  return [tcl::mathfunc::min {*}$slacks]
}

# Write the figures, the worst of both clocks and each clock's own
# An unconstrained design reports an infinite slack, which must not read as a pass.
set figures [open $::env(REPORTS_DIR)/routed_figures.txt w]
foreach corner $::env(CORNERS) {
  foreach {name side} {setup max hold min} {
    set slack [worst_slack -corner $corner -$side]
    if {abs($slack) > 1e6} {
      error "no constrained $name path at the $corner corner"
    }
    puts $figures [format "%s_slack_%s_ns = %.3f" $name $corner $slack]
    foreach clock {clk valid} {
      puts $figures [format "%s_slack_%s_%s_ns = %.3f" $name $clock $corner [domain_slack $clock $corner $side]]
    }
  }
}

# Collect the clock-gating checks at one corner, the worst for each gate
# OpenSTA infers a check at every gate where a clock meets an enable: the enable must be
# settled before the clock opens the gate and held until it closes it. The kit's clock-gate
# cell carries its own setup and hold checks on its enable.
proc gating_checks {corner side} {
  set worst {}
  foreach path_end [find_timing_paths -corner $corner -path_delay $side -group_path_count 100000 \
      -endpoint_path_count 1 -sort_by_slack] {
    set pin [[$path_end vertex] pin]
    set cell [get_cells -of_objects $pin]
    set kit_gate [expr {[regexp {__dlclkp} [get_property $cell ref_name]] &&
                        [get_property $pin lib_pin_name] eq "GATE"}]
    if {![$path_end is_gated_clock] && !$kit_gate} continue
    set gate [get_full_name $cell]
    set slack [get_property $path_end slack]
    if {![dict exists $worst $gate] || $slack < [dict get $worst $gate]} {
      dict set worst $gate $slack
    }
  }
  return $worst
}

# List the gates, every cell with a clock and another signal among its inputs, and those of clk
set gates {}
set clk_gates {}
set clk_port [get_ports clk]
foreach cell [get_cells *] {
  if {[regexp {__df} [get_property $cell ref_name]]} continue
  set inputs [get_pins -of_objects $cell -filter "direction == input"]
  set clocks {}
  foreach pin $inputs { if {[sta::is_clock $pin]} { lappend clocks $pin } }
  if {![llength $clocks] || [llength $clocks] == [llength $inputs]} continue
  set name [get_full_name $cell]
  lappend gates $name
  foreach start [get_fanin -to $clocks -startpoints_only -flat] {
    if {[get_full_name $start] eq "clk"} { lappend clk_gates $name; break }
  }
}
if {![llength $clk_gates]} {
  error "no clock gate of clk found"
}

# Write each gate's checks, and the worst of all at each corner
# Every gate of clk must be checked. A gate of valid whose only enable is the mode, which is
# launched by clk, has none, because the two clocks are asynchronous.
set listing [open $::env(REPORTS_DIR)/routed_gating.rpt w]
foreach corner $::env(CORNERS) {
  foreach {name side} {setup max hold min} {
    set checks [gating_checks $corner $side]
    foreach gate $gates {
      set clock [expr {$gate in $clk_gates ? "clk" : "valid"}]
      if {[dict exists $checks $gate]} {
        set slack [format %.3f [dict get $checks $gate]]
      } elseif {$clock eq "clk"} {
        error "no clock-gating $name check on $gate at the $corner corner"
      } else {
        set slack none
      }
      puts $listing [format "%-28s %-6s %-6s %-5s %s" $gate $clock $corner $name $slack]
    }
    puts $figures [format "gating_%s_slack_%s_ns = %.3f" $name $corner \
      [tcl::mathfunc::min {*}[dict values $checks]]]
    puts $figures [format "gating_%s_gates_%s = %d" $name $corner [dict size $checks]]
  }
}
close $listing
puts $figures "clock_gates = [llength $gates]"
puts $figures "clock_gates_clk = [llength $clk_gates]"
close $figures
