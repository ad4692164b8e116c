# One corner of the routed qp_logic, alone in its session, with the SDC's
# window for that corner. Writes name = value lines to $QP_LOGIC_FIGURES.
set corner $::env(QP_LOGIC_CORNER)
set results $::env(QP_LOGIC_RESULTS)

read_liberty $::env(QP_LOGIC_LIB)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(QP_LOGIC_SDC)
read_spef $results/6_final.spef

proc ns {seconds} {
    return [format %.4f [expr {$seconds * 1e9}]]
}

# arrivals (ns) at the DRT register's output and at the drt port
proc drt_arrivals {delay} {
    set path_end [lindex [find_timing_paths -to [get_ports drt] -path_delay $delay] 0]
    if {$path_end eq ""} {
        error "no $delay path to drt"
    }
    set points [get_property $path_end points]
    set first [lindex $points 0]
    set last [lindex $points end]
    set first_pin [get_full_name [get_property $first pin]]
    if {![string match */Q $first_pin]} {
        error "the path to drt starts at $first_pin, not at a register output"
    }
    return [list [get_property $first arrival] [get_property $last arrival]]
}

set late [drt_arrivals max]
set early [drt_arrivals min]
set figures [dict create \
    corner $corner \
    setup_slack_ns [ns [sta::worst_slack_cmd max]] \
    hold_slack_ns [ns [sta::worst_slack_cmd min]] \
    register_late_ns [lindex $late 0] \
    register_early_ns [lindex $early 0] \
    drt_late_ns [lindex $late 1] \
    drt_early_ns [lindex $early 1] \
    drt_window_ns $drt_window]

# the reports behind the figures
check_setup -verbose
report_checks -path_delay max -to [get_ports drt] -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -to [get_ports drt] -format full_clock_expanded -fields {slew cap}
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

set out [open $::env(QP_LOGIC_FIGURES) w]
dict for {name value} $figures {
    puts $out "$name = $value"
    puts "$name = $value"
}
close $out
