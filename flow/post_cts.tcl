# ==============================================================================
# post_cts.tcl  Timing repair once the clock tree is built
# ==============================================================================

set ::clock_tree_built 1
source $::env(TIDAL_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after repair failed: $message"
}
check_placement -verbose
