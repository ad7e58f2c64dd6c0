set ::clock_tree_built 1
source $::env(ILOTRIM_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

set result [catch { detailed_placement } msg]
if { $result != 0 } {
  error "Detailed placement after timing repair failed: $msg"
}
check_placement -verbose
