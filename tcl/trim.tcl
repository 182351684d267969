package require Tcl 8.6

namespace eval ::trim {
    variable max_steps 7   ;# the bisection bound of benches/trim_search.inc
    variable limit_pct 0.5 ;# VOUT error at 27 C after trim
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable phases [dict create] ;# code to VOUT in chopper phases 1 and 2, from the last trim
}
source [file join $::trim::root tcl ngspice.tcl]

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

# OPTIONS
proc ::trim::options {caller defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$caller: options come in pairs: $arguments"
    }
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "$caller: unknown option $name ([join [dict keys $defaults] {, }])"
        }
        dict set defaults $name $value
    }
    return $defaults
}

# SEARCH
# The bisection and the final choice are those of benches/trim_search.inc. A code is measured
# once and its VOUT kept, because a production run pays a full simulation for each.
proc ::trim::search {measure args} {
    variable max_steps
    set options [options "trim search" [dict create -target 1.2 -low 0 -high 31] $args]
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

# PRODUCTION DECK
# The DC circuit of the benches at 27 C, 1.8 V and 1 mA, with the code put on the trim pins by
# the benches' own pieces. A chopped part is measured as the mean of its two static phases.
# A header from signoff sets vdd to the corner's supply, and the last .param wins.
proc ::trim::deck {settings code title control} {
    variable root
    set benches [file join $root benches]
    set lines [list "* $title (written by tcl/trim.tcl)" {}]
    foreach key {-header -netlist -analog} {
        lappend lines ".include [file normalize [dict get $settings $key]]"
    }
    lappend lines ".param vdd=1.8" ".include [file join $benches ldo_dc.inc]"

    set chopped [expr {[dict get $settings -mode] eq "chopped"}]
    lappend lines {} ".control" "set num_threads=1" "set numdgt=10" \
        ".include [file join $benches trim_declare.inc]" \
        "let chop_pins = 1" "let chop_chopped = $chopped" "alter vsupply dc = 1.8" \
        "let chop_volts = 1.8" "let trim_volts = 1.8" "let trim_try = $code" \
        ".include [file join $benches trim_apply.inc]" {*}$control ".endc" ".end"
    return [join $lines \n]\n
}

proc ::trim::trim_deck {settings code} {
    variable root
    set control [list "option temp = 27" ".include [file join $root benches chop_op.inc]" \
        "let vout_trim = chop_v" "let vout_phase1 = chop_v1" "let vout_phase2 = chop_v2" \
        "print vout_trim vout_phase1 vout_phase2"]
    deck $settings $code "production trim, code $code at 27 C, 1.8 V and 1 mA" $control
}

# The temperatures of benches/pvt.sp. The vectors are made in the constants plot, so that they
# outlive each operating point.
proc ::trim::sweep_deck {settings code} {
    variable root
    set temperatures {-40 -15 5 27 50 75 100 125}
    set count [llength $temperatures]
    set control [list "setplot const" "let temperatures = vector($count)" "let vout_trim = vector($count)"]
    set index 0
    foreach celsius $temperatures {
        lappend control "let temperatures\[$index\] = $celsius"
        incr index
    }
    lappend control "let index = 0" "while index < $count" "  let celsius = temperatures\[index\]" \
        "  option temp = \$&celsius" "  .include [file join $root benches chop_op.inc]" \
        "  let vout_trim\[index\] = chop_v" "  let index = index + 1" "end" "print temperatures vout_trim"
    deck $settings $code "code $code over temperature at 1.8 V and 1 mA" $control
}

# ONE CODE IN NGSPICE
# The phases are kept for the log line of the chosen code.
proc ::trim::simulate {settings code} {
    variable phases
    set name [format code_%02d $code]
    set text [::ngspice::run [dict get $settings -folder] $name [trim_deck $settings $code] \
        [dict get $settings -ngspice]]
    set values [::ngspice::parse $name $text {vout_trim vout_phase1 vout_phase2}]
    dict set phases $code [list [lindex [dict get $values vout_phase1] 0] \
        [lindex [dict get $values vout_phase2] 0]]
    return [lindex [dict get $values vout_trim] 0]
}

# PRODUCTION TRIM
proc ::trim::production {args} {
    variable root
    variable limit_pct
    set settings [dict create -header {} -netlist {} -analog [file join $root cells ldo_analog.spice] \
        -ngspice {ngspice -b} -folder [file join $root build trim] -log {} -part macro -sweep 0 -mode chopped]
    if {[info exists ::env(SIGNOFF_HEADER)]} {dict set settings -header $::env(SIGNOFF_HEADER)}
    if {[info exists ::env(SIGNOFF_NETLIST)]} {dict set settings -netlist $::env(SIGNOFF_NETLIST)}
    set settings [options "trim production" $settings $args]
    foreach key {-header -netlist -analog} {
        set path [dict get $settings $key]
        if {$path eq {} || ![file readable $path]} {
            error "trim production: $key names no readable file ($path)"
        }
    }
    if {[dict get $settings -mode] ni {chopped continuous}} {
        error "trim production: the mode is chopped or continuous, not [dict get $settings -mode]"
    }
    set folder [::ngspice::prepare [dict get $settings -folder] hsa]
    dict set settings -folder $folder
    variable phases [dict create]
    if {[dict get $settings -log] eq {}} {
        dict set settings -log [file join $folder trim.log]
    }

    set start [clock milliseconds]
    set failed [catch {
        set result [search [list ::trim::simulate $settings]]
        set code [dict get $result code]
        set error_pct [dict get $result error_pct]

        # RESULT CHECK
        if {abs($error_pct) > $limit_pct} {
            if {$code == 0 && $error_pct > 0} {
                error [format "trim production: VOUT is %.6f V at code 0, still above the target, so the part lies beyond the trim range" [dict get $result vout]]
            }
            if {$code == 31 && $error_pct < 0} {
                error [format "trim production: VOUT is %.6f V at code 31, still below the target, so the part lies beyond the trim range" [dict get $result vout]]
            }
            error [format "trim production: code %d leaves %.4f%%, beyond %.1f%%" $code $error_pct $limit_pct]
        }
    } message]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

    # LOG LINE
    # The time is written down only, never judged.
    if {$failed} {
        set line [format "part=%s status=fail seconds=%.1f reason=\"%s\"" \
            [dict get $settings -part] $seconds [string map {\" '} $message]]
    } else {
        set line [format "part=%s status=pass mode=%s code=%d vout=%.6f error_pct=%.4f" \
            [dict get $settings -part] [dict get $settings -mode] $code [dict get $result vout] $error_pct]
        if {[dict get $settings -mode] eq "chopped"} {
            lassign [dict get $phases $code] phase1 phase2
            append line [format " phase1=%.6f phase2=%.6f" $phase1 $phase2]
            dict set result phase1 $phase1
            dict set result phase2 $phase2
        }
        append line [format " steps=%d runs=%d seconds=%.1f" [dict get $result steps] \
            [llength [dict get $result trail]] $seconds]
    }
    set channel [open [dict get $settings -log] a]
    puts $channel $line
    close $channel
    if {$failed} {
        error $message
    }
    dict set result seconds $seconds
    dict set result line $line

    # TRIMMED CODE OVER TEMPERATURE
    if {[dict get $settings -sweep]} {
        set text [::ngspice::run $folder sweep [sweep_deck $settings $code] [dict get $settings -ngspice]]
        ::ngspice::parse sweep $text {}
        dict set result sweep_log [file join $folder sweep.log]
    }
    return $result
}

# COMMAND LINE
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::trim::production {*}$::argv} result]} {
        puts stderr $result
        exit 1
    }
    puts [dict get $result line]
}
