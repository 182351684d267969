package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases flow]
source [file join $root flow flow_figures.tcl]

# DRC MARKERS
# three_markers.rpt is the router's check of a routed sequencer whose clock gate had been moved
# by two sites: two shorts and one minimum area.
test drc-known "three markers" -body {
    drc_marker_count [file join $cases three_markers.rpt]
} -result 3

test drc-clean "an empty report is a clean layout" -body {
    drc_marker_count [file join $cases clean.rpt]
} -result 0

test drc-missing "no report" -body {
    drc_marker_count [file join $cases absent.rpt]
} -returnCodes error -match glob -result {*is missing}

test drc-cut "a report cut inside a marker" -body {
    drc_marker_count [file join $cases cut_short.rpt]
} -returnCodes error -match glob -result {*cut short}

test drc-garbled "a marker without its box" -body {
    drc_marker_count [file join $cases no_box.rpt]
} -returnCodes error -match glob -result {*cannot be read*}

# CORNER SLACK
test slack-known "the last slack line counts" -body {
    corner_slacks "slack 1.0 2.0\nworst slack max 179.01\nslack 179.010 -0.205\n"
} -result {179.010 -0.205}

test slack-missing "no slack line" -body {
    corner_slacks "worst slack max 179.01\n"
} -returnCodes error -match glob -result {no slack line*}

test slack-garbled "a slack that is not a number" -body {
    corner_slacks "slack 179.0 abc\n"
} -returnCodes error -match glob -result {*not a timed figure}

test slack-infinite "no path timed" -body {
    corner_slacks "slack 1e+30 0.5\n"
} -returnCodes error -match glob -result {*not a timed figure}

# WORST OF THE CORNERS, BOTH ORDERS
test worst-slow-first "slow corner first" -body {
    worst_slacks {slow {179.0 0.68} fast {190.5 0.21}}
} -result {179.0 0.21}

test worst-fast-first "fast corner first" -body {
    worst_slacks {fast {190.5 0.21} slow {179.0 0.68}}
} -result {179.0 0.21}

test worst-negative "a negative hold slack is the worst" -body {
    worst_slacks {slow {179.0 0.68} fast {190.5 -0.03}}
} -result {179.0 -0.03}

test worst-none "no corner" -body {
    worst_slacks {}
} -returnCodes error -result {no corner was timed}

# VIOLATIONS, BOTH ORDERS
test violations-route "router count larger" -body {
    flow_violations 3 1 2
} -result 5

test violations-final "final count larger" -body {
    flow_violations 1 3 2
} -result 5

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
