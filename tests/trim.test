package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim.tcl]

# A straight code table with a 2.8 mV step, as trim27 measures at tt
proc line {intercept code} {
    return [expr {$intercept + 0.0028*$code}]
}

proc table {values code} {
    return [lindex $values $code]
}

proc pick {result} {
    list [dict get $result code] [format %.4f [dict get $result vout]] \
        [format %.4f [dict get $result error_pct]] [dict get $result steps] \
        [llength [dict get $result trail]]
}

# UNEQUAL SAMPLES, BOTH ORDERS
# Codes 16 and 17 bracket 1.2 V and 17 is measured before 16, so the nearer code comes last in
# the first case and first in the second. The bracket 15 and 16 has the opposite order.
test search-nearer-lower-last "16 at 0.2 mV below beats 17 at 2.6 mV above" -body {
    pick [::trim::search {line 1.1550}]
} -result {16 1.1998 -0.0167 5 5}

test search-nearer-upper-first "17 at 0.6 mV above beats 16 at 2.2 mV below" -body {
    pick [::trim::search {line 1.1530}]
} -result {17 1.2006 0.0500 5 5}

test search-nearer-lower-first "15 at 0.4 mV below beats 16 at 2.4 mV above" -body {
    pick [::trim::search {line 1.1576}]
} -result {15 1.1996 -0.0333 5 5}

test search-nearer-upper-last "16 at 0.3 mV above beats 15 at 2.5 mV below" -body {
    pick [::trim::search {line 1.1555}]
} -result {16 1.2003 0.0250 5 5}

# Quarter volts are exact in binary, so the two distances are truly equal.
test search-tie "equal distances go to the upper code, as in the bench" -body {
    pick [::trim::search {table {0.5 0.75 1.25}} -target 1.0 -low 0 -high 2]
} -result {2 1.2500 25.0000 1 2}

test search-trail "the trail holds each code once, in the order measured" -body {
    set trail {}
    foreach pair [dict get [::trim::search {line 1.1550}] trail] {
        lappend trail [lindex $pair 0] [format %.4f [lindex $pair 1]]
    }
    set trail
} -result {15 1.1970 23 1.2194 19 1.2082 17 1.2026 16 1.1998}

# ENDS OF THE RANGE
test search-below-range "target under code 0 gives code 0" -body {
    pick [::trim::search {line 1.1550} -target 1.15]
} -result {0 1.1550 0.4348 4 5}

test search-above-range "target over code 31 gives code 31" -body {
    pick [::trim::search {line 1.1550} -target 1.25]
} -result {31 1.2418 -0.6560 5 6}

test search-own-range "a narrower range and another target" -body {
    pick [::trim::search {line 1.1550} -target 1.17 -low 2 -high 9]
} -result {5 1.1690 -0.0855 3 3}

# FAILURES
proc broken {code} {
    if {$code == 23} {error "ngspice stopped"}
    return [line 1.1550 $code]
}

test search-measure-raises "a measurement that raises stops the search" -body {
    ::trim::search broken
} -returnCodes error -match glob -result {*code 23 failed: ngspice stopped}

test search-not-number "a measurement that is not a number" -body {
    ::trim::search {table {1.1 garbage 1.3}} -low 0 -high 2
} -returnCodes error -match glob -result {*code 1 gave "garbage", not a voltage}

test search-nan "a measurement of NaN" -body {
    ::trim::search {table {1.1 NaN 1.3}} -low 0 -high 2
} -returnCodes error -match glob -result {*code 1 gave "NaN", not a voltage}

test search-falling "VOUT that falls between measured codes" -body {
    set values {}
    for {set code 0} {$code < 32} {incr code} {lappend values [line 1.1550 $code]}
    lset values 19 1.19
    ::trim::search [list table $values]
} -returnCodes error -match glob -result {*does not rise with the code (code 15 1.197000 V, code 19 1.190000 V)}

test search-flat "two measured codes with the same VOUT" -body {
    ::trim::search {table {1.2 1.2 1.3}} -low 0 -high 2
} -returnCodes error -match glob -result {*does not rise*}

test search-reversed-range "a range that does not rise" -body {
    ::trim::search {line 1.1550} -low 31 -high 0
} -returnCodes error -match glob -result {*not two rising integers}

test search-wide-range "a range beyond the step bound" -body {
    ::trim::search {line 1.1550} -low 0 -high 200
} -returnCodes error -match glob -result {*more codes than 7 steps*}

test search-bad-option "an unknown option" -body {
    ::trim::search {line 1.1550} -goal 1.2
} -returnCodes error -match glob -result {*unknown option -goal*}

test search-bad-target "a target that is not a voltage" -body {
    ::trim::search {line 1.1550} -target high
} -returnCodes error -match glob -result {*not a positive voltage}

cleanupTests
