foreach library $::env(CONTROLLER_LIBERTY) {
    read_liberty $library
}
read_db $::env(CONTROLLER_RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)
read_spef $::env(CONTROLLER_RESULTS)/6_final.spef

# A latch that borrows reports zero slack and hands the borrowed time to the paths from
# its Q, which end at the outputs. Latch checks count here only where they fail.
proc worst_slack {side} {
    set worst ""
    set counted 0
    foreach end [find_timing_paths -path_delay $side -group_path_count 100000 -endpoint_path_count 1] {
        set slack [$end slack]
        if {$side eq "max" && [$end is_latch_check] && $slack >= 0} {
            continue
        }
        incr counted
        if {$worst eq "" || $slack < $worst} {
            set worst $slack
        }
    }
    if {!$counted} {
        error "no $side path ends to time"
    }
    return [sta::format_time $worst 4]
}

puts "setup_slack = [worst_slack max]"
puts "hold_slack = [worst_slack min]"
