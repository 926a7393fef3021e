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
close $figures
