package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set cases [file join $root tests cases]
source [file join $root tcl drift.tcl]

# KNOWN TABLES FROM NGSPICE
# The deck is run here, so the cases are read as this machine's ngspice prints them.
set log [file join [temporaryDirectory] drift_cases.log]
if {[catch {exec ngspice -b [file join $cases drift_cases.sp] > $log 2>@1} message]} {
    error "ngspice could not run tests/cases/drift_cases.sp: $message"
}

proc figures {column} {
    global log
    set result [::drift::measure $log $column]
    list [format %.4g [dict get $result uv_per_k]] [format %.4g [dict get $result ppm_per_k]] \
        [dict get $result kind]
}

# The case of "What matching does about temperature", section "The residue is proportional to
# itself": a 5% mismatch gives 1.2613 mV at 300 K, 4.204 uV/K and 3333 ppm/K of itself.
test drift-ptat "1.2613 mV at 300 K, rising temperatures" -body {
    figures ptat
} -result {4.204 3333 ptat}

test drift-ptat-falling "the same case with the temperatures falling" -body {
    figures ptat_falling
} -result {4.204 3333 ptat}

test drift-ptat-offset "a 50 uV constant on the PTAT case stays PTAT" -body {
    figures ptat_offset
} -result {4.204 3206 ptat}

test drift-constant "a flat 0.8 mV" -body {
    figures constant
} -result {0 0 constant}

test drift-constant-tilted "1 mV with 0.3 uV/K stays constant" -body {
    figures constant_tilted
} -result {0.3 300 constant}

test drift-mixed "0.8 mV at 300 K with 1 uV/K" -body {
    figures mixed
} -result {1 1250 mixed}

test drift-mixed-falling "the mixed case with the temperatures falling" -body {
    figures mixed_falling
} -result {1 1250 mixed}

test drift-through-zero "the fit through absolute zero of PTAT and constant cases" -body {
    list [format %.4g [expr {[dict get [::drift::measure $log ptat] slope_through_zero]*1e6}]] \
        [format %.4g [expr {[dict get [::drift::measure $log constant] slope_through_zero]*1e6}]]
} -result {4.204 2.462}

test drift-default-column "without a column the second vector is read" -body {
    dict get [::drift::measure $log] column
} -result ptat

# FLIPPED SIGN
test drift-flipped "-1.2613 mV at 300 K keeps its sign" -body {
    figures ptat_flipped
} -result {-4.204 3333 ptat}

test drift-expect-flipped "a positive PTAT check fails on the flipped case" -body {
    ::drift::expect_ptat [::drift::measure $log ptat_flipped] positive
} -returnCodes error -result {drift: expected a positive PTAT drift, found -4.204 uV/K}

test drift-expect-negative "a negative PTAT check fails on the positive case" -body {
    ::drift::expect_ptat [::drift::measure $log ptat] negative
} -returnCodes error -result {drift: expected a negative PTAT drift, found 4.204 uV/K}

test drift-expect-positive "a positive PTAT check passes on the positive case" -body {
    dict get [::drift::expect_ptat [::drift::measure $log ptat] positive] kind
} -result ptat

test drift-expect-constant "a PTAT check fails on a constant offset" -body {
    ::drift::expect_ptat [::drift::measure $log constant] positive
} -returnCodes error -result {drift: expected a PTAT drift, found a constant one}

# BAD LOGS
foreach {name problem} {
    empty           {*drift_empty.log is empty}
    notable         {*drift_notable.log holds no ngspice table*}
    garbled         {*drift_garbled.log: row 2 does not parse as numbers*}
    cut             {*drift_cut.log: row 2 is cut short*}
    unequal         {*drift_unequal.log: the vectors of the table are of unequal length*}
    one_temperature {*drift_one_temperature.log: the table holds fewer than two temperatures}
} {
    test drift-log-$name "a log that must fail: $name" -body {
        ::drift::measure [file join $cases drift_$name.log]
    } -returnCodes error -match glob -result $problem
}

test drift-log-missing "a log that is not there" -body {
    ::drift::measure [file join $cases drift_absent.log]
} -returnCodes error -match glob -result {drift: cannot read *drift_absent.log*}

test drift-log-column "a column that no table holds" -body {
    ::drift::measure $log vout_heavy
} -returnCodes error -match glob -result {*no ngspice table with the column vout_heavy}

# WIDE PRINT
# Six vectors over 70 temperatures: ngspice prints the first four beside the index, then the
# other two under the index alone, each in two pages that repeat their header.
set wide [file join $cases drift_wide.log]

proc wide_figures {column} {
    global wide
    set result [::drift::measure $wide $column]
    list [llength [dict get $result temperatures]] [format %.4g [dict get $result uv_per_k]] \
        [format %.4g [dict get $result ppm_per_k]] [dict get $result kind]
}

test drift-wide-first "a column beside the temperatures, across their two pages" -body {
    wide_figures mixed
} -result {70 1 1250 mixed}

test drift-wide-joined "a column of the second table, joined by index" -body {
    wide_figures ptat_offset
} -result {70 4.204 3206 ptat}

test drift-wide-joined-flipped "the flipped case on the second table keeps its sign" -body {
    wide_figures ptat_flipped
} -result {70 -4.204 3333 ptat}

test drift-wide-order "the joined rows run from -40 to 125 C in order" -body {
    set result [::drift::measure $wide ptat_flipped]
    set temperatures [dict get $result temperatures]
    list [lindex $temperatures 0] [lindex $temperatures end] \
        [expr {[lsort -real $temperatures] eq $temperatures}]
} -result {-4.00000e+01 1.250000e+02 1}

test drift-wide-unjoined "a second table one row short does not join" -body {
    ::drift::measure [file join $cases drift_wide_unjoined.log] ptat_flipped
} -returnCodes error -match glob -result {*the page of ptat_offset, ptat_flipped does not join the table: it holds 69 rows, the table 70}

test drift-wide-unjoined-first "the short page fails a column of the first table too" -body {
    ::drift::measure [file join $cases drift_wide_unjoined.log] mixed
} -returnCodes error -match glob -result {*does not join the table*}

test drift-wide-garbled "a garbled cell on the second table" -body {
    ::drift::measure [file join $cases drift_wide_garbled.log] ptat_offset
} -returnCodes error -match glob -result {*drift_wide_garbled.log: row 30 does not parse as numbers*}

# COMMAND LINE
test drift-command "the printed figures of the PTAT case" -body {
    set text [exec tclsh [file join $root tcl drift.tcl] $log ptat]
    regexp -all -inline -line {^drift_(?:uv_per_k|ppm_per_k|kind) = .*$} $text
} -result {{drift_uv_per_k = 4.2043} {drift_ppm_per_k = 3333.3320} {drift_kind = ptat}}

test drift-command-fails "the command exits non-zero on an empty log" -body {
    exec tclsh [file join $root tcl drift.tcl] [file join $cases drift_empty.log]
} -returnCodes error -match glob -result {*is empty*}

file delete $log
cleanupTests
