# Worst setup and hold slack of the routed taibs_ctrl at one corner
read_liberty $::env(TAIBS_LIB)
read_db $::env(TAIBS_ODB)
read_sdc $::env(TAIBS_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TAIBS_SPEF)

# Worst slack over every check of one kind, recovery, removal and clock
# gating included. The clock gate's latch takes the decision while it is
# open, so OpenSTA reports it as borrowing with zero slack. We count the
# borrow that is left before the latch closes instead.
proc worst_slack_ns {min_max} {
    set ends {}
    foreach end [find_timing_paths -path_delay $min_max -group_path_count 1000 -endpoint_path_count 1] {
        lappend ends [list [get_full_name [$end pin]] [sta::format_time [$end slack] 4] [$end is_latch_check]]
    }

    # Reports only once the list is taken, since a report frees its paths.
    set worst 1e30
    foreach end $ends {
        lassign $end pin slack latch
        if {$latch} {
            sta::redirect_string_begin
            report_checks -path_delay $min_max -to [get_pins $pin] -format full
            set text [sta::redirect_string_end]
            if {![regexp {max time borrow\s+(-?[0-9.]+).*actual time borrow\s+(-?[0-9.]+)} $text -> limit borrowed]} {
                error "no time borrowing at $pin"
            }
            set slack [expr {$limit - $borrowed}]
        }
        set worst [expr {min($worst, $slack)}]
    }
    if {![llength $ends]} {
        error "no timing paths"
    }
    return $worst
}

puts "setup_ns = [worst_slack_ns max]"
puts "hold_ns = [worst_slack_ns min]"

# paths for the log
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
check_setup -verbose
