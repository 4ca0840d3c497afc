# worst setup and hold slack of the routed block, one Liberty corner per session

proc need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc main {} {
    set corner [need SLACK_CORNER]
    foreach name {SLACK_LIB SLACK_ODB SLACK_SPEF SLACK_SDC} {
        set path [need $name]
        if {![file readable $path]} {
            error "$name: cannot read $path"
        }
    }

    read_liberty $::env(SLACK_LIB)
    read_db $::env(SLACK_ODB)
    read_spef $::env(SLACK_SPEF)

    set ::clock_tree_built 1
    source $::env(SLACK_SDC)
    set_propagated_clock [all_clocks]

    # the output loads set in the SDC are timed only once the SPEF is read after them
    read_spef $::env(SLACK_SPEF)

    # every endpoint must be timed
    sta::redirect_string_begin
    check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
    set problems [string trim [sta::redirect_string_end]]
    if {$problems ne ""} {
        puts $problems
        error "check_setup found unconstrained or unclocked logic"
    }

    report_checks -path_delay max -fields {slew cap} -digits 3
    report_checks -path_delay min -fields {slew cap} -digits 3
    report_design_area

    set setup [worst_slack -max]
    set hold [worst_slack -min]
    foreach value [list $setup $hold] {
        if {![string is double -strict $value] || abs($value) > 1e6} {
            error "no constrained path at corner $corner (worst slack $value)"
        }
    }
    puts [format "setup_slack_%s_ns = %.3f" $corner $setup]
    puts [format "hold_slack_%s_ns = %.3f" $corner $hold]
}

if {[catch main message]} {
    puts stderr "slack: $message"
    exit 1
}
exit 0
