set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
estimate_parasitics -placement

repair_timing_helper

# A latch that borrows shows zero setup slack at D, so hold repair refuses any delay in front
# of it. The borrowed time is judged at the outputs, whose setup was repaired above.
repair_timing -hold -allow_setup_violations -hold_margin $::env(HOLD_SLACK_MARGIN) -verbose

set result [catch { detailed_placement } message]
if { $result != 0 } {
    error "detailed placement after timing repair failed: $message"
}
check_placement -verbose
