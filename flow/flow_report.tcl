source [file join [file dirname [file normalize [info script]]] flow_figures.tcl]

set results $::env(RESULTS_DIR)

proc load_final {results} {
    foreach name {6_final.odb 6_final.spef} {
        if {![file readable $results/$name]} {
            error "$results/$name is missing"
        }
    }
    read_db $results/6_final.odb
}

# ONE CORNER
# Each corner is timed in a session of its own with only its Liberty loaded, so that no
# figure of one corner can leak into the other.
if {[info exists ::env(FLOW_CORNER)]} {
    load_final $results
    foreach liberty $::env([string toupper $::env(FLOW_CORNER)]_LIB_FILES) {
        read_liberty $liberty
    }
    read_sdc $::env(SDC_FILE)
    set_propagated_clock [all_clocks]
    read_spef $results/6_final.spef

    if {[llength [all_clocks]] != 1} {
        error "expected one clock, found [llength [all_clocks]]"
    }
    report_checks -path_delay max -digits 3
    report_checks -path_delay min -digits 3
    puts "slack [worst_slack -max] [worst_slack -min]"
    exit 0
}

# DRC AND ANTENNAS
set route_markers [drc_marker_count $::env(REPORTS_DIR)/5_route_drc.rpt]

load_final $results
set final_report $::env(REPORTS_DIR)/6_final_drc.rpt
file delete $final_report
drt::check_drc -output_file $final_report
set final_markers [drc_marker_count $final_report]
set antenna_nets [check_antennas]

# SLACK AT EACH CORNER
set by_corner {}
foreach corner $::env(CORNERS) {
    set log $::env(LOG_DIR)/7_timing_$corner.log
    set ::env(FLOW_CORNER) $corner
    if {[catch {exec openroad -exit -no_init -no_splash [info script] > $log 2>@1} message]} {
        error "timing at the $corner corner failed, see $log: $message"
    }
    set channel [open $log r]
    dict set by_corner $corner [corner_slacks [read $channel]]
    close $channel
}
unset ::env(FLOW_CORNER)
if {[lsort [dict keys $by_corner]] ne {fast slow}} {
    error "the flow must time exactly the slow and fast corners, not [dict keys $by_corner]"
}

# FIGURES
# They go to a file of their own, written only once every step above has passed, because the
# tools' own messages on stdout can look like figures.
lassign [worst_slacks $by_corner] setup hold
set channel [open $::env(FLOW_FIGURES) w]
dict for {corner slacks} $by_corner {
    lassign $slacks corner_setup corner_hold
    puts $channel [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" \
        $corner $corner_setup $corner_hold]
}
puts $channel "router markers $route_markers, final layout markers $final_markers,\
    antenna nets $antenna_nets"
puts $channel "violations = [flow_violations $route_markers $final_markers $antenna_nets]"
puts $channel [format "setup_slack_ns = %.3f" $setup]
puts $channel [format "hold_slack_ns = %.3f" $hold]
close $channel
