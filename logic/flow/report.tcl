proc fail {message} {
    puts stderr "report.tcl: $message"
    exit 1
}

proc count_lines {path pattern} {
    if {![file exists $path]} {
        fail "$path is missing"
    }
    set file [open $path]
    set count 0
    while {[gets $file line] >= 0} {
        if {[regexp $pattern $line]} {
            incr count
        }
    }
    close $file
    return $count
}

proc slack_ns {corner min_max} {
    set slack [sta::time_sta_ui [sta::worst_slack_scene [sta::find_scene $corner] $min_max]]
    if {![string is double -strict $slack] || abs($slack) > 1e3} {
        fail "no $min_max path timed at $corner: slack $slack"
    }
    return $slack
}

proc report {} {
    foreach name {RESULTS_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
        if {![info exists ::env($name)]} {
            fail "$name is not set"
        }
    }
    set results $::env(RESULTS_DIR)
    set folder [file dirname [file normalize [info script]]]
    foreach file [list $results/6_final.odb $results/6_final.spef] {
        if {![file exists $file]} {
            fail "$file is missing"
        }
    }

    # both corners in one session, on the extracted routing
    read_db $results/6_final.odb
    define_corners slow fast
    read_liberty -corner slow $::env(SLOW_LIB_FILES)
    read_liberty -corner fast $::env(FAST_LIB_FILES)
    read_sdc $folder/aaf_control.sdc
    set_propagated_clock [all_clocks]
    read_spef -corner slow $results/6_final.spef
    read_spef -corner fast $results/6_final.spef

    # worst slacks
    set figures {}
    foreach corner {slow fast} {
        lappend figures slack_setup_${corner}_ns [slack_ns $corner max]
        lappend figures slack_hold_${corner}_ns [slack_ns $corner min]
    }
    set setup [expr {min([dict get $figures slack_setup_slow_ns], [dict get $figures slack_setup_fast_ns])}]
    set hold [expr {min([dict get $figures slack_hold_slow_ns], [dict get $figures slack_hold_fast_ns])}]
    lappend figures slack_setup_ns $setup slack_hold_ns $hold

    # violations
    # OpenSTA's fanout count crashes unless a fanout report has run first.
    report_check_types -max_slew -max_capacitance -max_fanout -violators > $::env(REPORTS_DIR)/limits.rpt
    set counts [dict create \
        drc_violations [count_lines $::env(REPORTS_DIR)/5_route_drc.rpt {^\s*violation type:}] \
        antenna_violations [check_antennas] \
        slew_violations [sta::max_slew_violation_count] \
        capacitance_violations [sta::max_capacitance_violation_count] \
        fanout_violations [sta::max_fanout_violation_count] \
        setup_endpoints [sta::endpoint_violation_count max] \
        hold_endpoints [sta::endpoint_violation_count min]]
    set violations 0
    dict for {name count} $counts {
        if {![string is integer -strict $count]} {
            fail "$name read as $count"
        }
        lappend figures $name $count
        incr violations $count
    }
    lappend figures violations $violations

    # cell area, fill and taps left out
    set area 0
    set block [ord::get_db_block]
    set micron [$block getDbUnitsPerMicron]
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} {
            continue
        }
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
    }
    lappend figures area_um2 $area

    foreach {name value} $figures {
        if {[string is integer -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %.3f" $name $value]
        }
    }
}

if {[catch report message]} {
    fail $message
}
