# Timing repair on the built tree

# re-read the constraints so that port budgets count from the tree
set ::clock_tree_built 1
source $::env(KAHTI_SDC)

# repair and legalise
repair_timing_helper
set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "Detailed placement failed after timing repair: $message"
}
check_placement -verbose
