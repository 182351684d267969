# DRC MARKERS
# The detailed router writes three lines for each marker, and an empty file when the layout
# is clean, so a missing file means that the step never ran.
proc drc_marker_count {path} {
    if {![file readable $path]} {
        error "DRC report $path is missing"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    if {$text eq ""} {
        return 0
    }

    set lines [split $text \n]
    if {[llength $lines] % 3 != 0} {
        error "DRC report $path is cut short"
    }
    set count 0
    foreach {kind sources box} $lines {
        if {![regexp {^\s*violation type: \S} $kind] || ![regexp {^\s*srcs:} $sources]
                || ![regexp {^\s*bbox = } $box]} {
            error "DRC report $path has a marker that cannot be read: $kind"
        }
        incr count
    }
    return $count
}

# CORNER SLACK
# A corner's session ends with the line "slack SETUP HOLD" in ns. A slack at or beyond 1e6 ns
# is the timer's infinity, left where no path was timed.
proc corner_slacks {output} {
    set slacks {}
    foreach line [split $output \n] {
        if {[regexp {^slack (\S+) (\S+)$} $line -> setup hold]} {
            set slacks [list $setup $hold]
        }
    }
    if {$slacks eq ""} {
        error "no slack line in the corner's output"
    }
    foreach value $slacks {
        if {![string is double -strict $value] || $value != $value || abs($value) >= 1e6} {
            error "slack $value is not a timed figure"
        }
    }
    return $slacks
}

# WORST OF THE CORNERS
proc worst_slacks {by_corner} {
    if {[dict size $by_corner] == 0} {
        error "no corner was timed"
    }
    set setup Inf
    set hold Inf
    dict for {corner slacks} $by_corner {
        lassign $slacks corner_setup corner_hold
        set setup [expr {min($setup, $corner_setup)}]
        set hold [expr {min($hold, $corner_hold)}]
    }
    return [list $setup $hold]
}

# VIOLATIONS
# The router's report and the check of the final layout look at the same wires, so the larger
# count stands, and antenna nets are added.
proc flow_violations {route_markers final_markers antenna_nets} {
    return [expr {max($route_markers, $final_markers) + $antenna_nets}]
}
