package require Tcl 8.6

namespace eval ::trim {
    variable max_steps 7   ;# the bisection bound of benches/trim_search.inc
    variable limit_pct 0.5 ;# VOUT error at 27 C after trim
}

# MEASUREMENT
proc ::trim::measure {measure code} {
    if {[catch {{*}$measure $code} vout]} {
        error "trim search: the measurement of code $code failed: $vout"
    }
    if {![string is double -strict $vout] || $vout != $vout || abs($vout) > 1e6} {
        error "trim search: the measurement of code $code gave \"$vout\", not a voltage"
    }
    return [expr {double($vout)}]
}

# SEARCH
# The bisection and the final choice are those of benches/trim_search.inc. A code is measured
# once and its VOUT kept, because the bench measures the two bracketing codes again and a
# production run pays a full simulation for each.
proc ::trim::search {measure args} {
    variable max_steps
    set options [dict create -target 1.2 -low 0 -high 31]
    if {[llength $args] % 2} {
        error "trim search: options come in pairs: $args"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            error "trim search: unknown option $name (-target, -low or -high)"
        }
        dict set options $name $value
    }
    set target [dict get $options -target]
    set low [dict get $options -low]
    set high [dict get $options -high]
    if {![string is double -strict $target] || $target <= 0} {
        error "trim search: the target \"$target\" is not a positive voltage"
    }
    if {![string is entier -strict $low] || ![string is entier -strict $high] || $low >= $high} {
        error "trim search: the code range $low to $high is not two rising integers"
    }
    if {$high - $low + 1 > 2**$max_steps} {
        error "trim search: $low to $high is more codes than $max_steps steps can bisect"
    }

    set table [dict create]
    set trail {}
    set steps 0
    while {$high - $low > 1 && $steps < $max_steps} {
        set try [expr {($low + $high) / 2}]
        set vout [measure $measure $try]
        dict set table $try $vout
        lappend trail [list $try $vout]
        if {$vout < $target} {
            set low $try
        } else {
            set high $try
        }
        incr steps
    }

    # BRACKETING CODES
    foreach code [list $low $high] {
        if {![dict exists $table $code]} {
            set vout [measure $measure $code]
            dict set table $code $vout
            lappend trail [list $code $vout]
        }
    }
    check_order $table

    # NEARER CODE
    # A tie goes to the upper code, as in the bench.
    set error_low [expr {abs([dict get $table $low] - $target)}]
    set error_high [expr {abs([dict get $table $high] - $target)}]
    set code [expr {$error_low < $error_high ? $low : $high}]
    set vout [dict get $table $code]
    return [dict create code $code vout $vout \
        error_pct [expr {100.0 * ($vout - $target) / $target}] \
        steps $steps trail $trail low $low high $high target $target]
}

# The bisection is only valid while VOUT rises with the code, so every pair of measured codes
# is checked and the search fails on a fall or a flat step.
proc ::trim::check_order {table} {
    set previous {}
    foreach code [lsort -integer [dict keys $table]] {
        set vout [dict get $table $code]
        if {$previous ne {} && $vout <= [lindex $previous 1]} {
            error [format "trim search: VOUT does not rise with the code (code %d %.6f V, code %d %.6f V)" \
                [lindex $previous 0] [lindex $previous 1] $code $vout]
        }
        set previous [list $code $vout]
    }
}
