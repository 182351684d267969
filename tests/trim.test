package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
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

# PRODUCTION TRIM WITH A STAND-IN FOR NGSPICE
set stub [file join $root tests cases trim_ngspice_stub.tcl]
set piece [file join $root tests cases trim_piece.spice]

proc produce {mode args} {
    global stub piece
    set folder [file join [temporaryDirectory] trim_$mode]
    file delete -force $folder
    ::trim::production -header $piece -netlist $piece -ngspice [list [info nameofexecutable] $stub $mode] \
        -folder $folder -part case_$mode {*}$args
}

proc last_line {mode} {
    set channel [open [file join [temporaryDirectory] trim_$mode trim.log]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    regsub {seconds=[0-9.]+} [lindex $lines end] {seconds=T} line
    return $line
}

# PRODUCTION TRIM IN NGSPICE WITH A STAND-IN MACRO
# The deck is the real one, with ldo_analog, the tie cell and the MIM capacitor replaced by the
# stand-ins in tests/cases, so the pins, the phases and the mean pass through ngspice.
set stand_in [file join $root tests cases trim_ldo_analog.spice]
set kit_stub [file join $root tests cases trim_kit_stub.spice]

proc real_settings {name mode} {
    global stand_in kit_stub
    set folder [::ngspice::prepare [file join [temporaryDirectory] trim_real_$name] hsa]
    dict create -header $kit_stub -netlist $kit_stub -analog $stand_in -ngspice {ngspice -b} \
        -folder $folder -mode $mode
}

proc real_trim {name args} {
    global stand_in kit_stub
    set folder [file join [temporaryDirectory] trim_real_$name]
    file delete -force $folder
    set result [::trim::production -header $kit_stub -netlist $kit_stub -analog $stand_in \
        -folder $folder -part real_$name {*}$args]
    regsub {seconds=[0-9.]+} [dict get $result line] {seconds=T} line
    return $line
}

test production-chopped-mean "chopped mode, the default, trims on the mean of phases 3 mV apart either side" -body {
    real_trim chopped
} -result {part=real_chopped status=pass mode=chopped code=16 vout=1.199800 error_pct=-0.0167 phase1=1.202800 phase2=1.196800 steps=5 runs=5 seconds=T}

test production-continuous "continuous mode trims on phase 1 alone, to its own code" -body {
    real_trim continuous -mode continuous
} -result {part=real_continuous status=pass mode=continuous code=15 vout=1.200000 error_pct=0.0000 steps=5 runs=5 seconds=T}

test production-sweep-mean "the sweep deck prints the mean over temperature" -body {
    set folder [file join [temporaryDirectory] trim_real_sweep]
    file delete -force $folder
    set result [::trim::production -header $kit_stub -netlist $kit_stub -analog $stand_in \
        -folder $folder -part real_sweep -sweep 1 -mode chopped]
    set channel [open [dict get $result sweep_log]]
    set text [read $channel]
    close $channel
    set rows [regexp -all -inline -line {^\d+\t.*$} $text]
    list [llength $rows] [lsort -unique [lmap row $rows {lindex [split $row \t] 2}]]
} -result {8 1.1998000000e+00}

test production-bad-mode "a mode that is neither chopped nor continuous" -body {
    produce good -mode halfway
} -returnCodes error -result {trim production: the mode is chopped or continuous, not halfway}

test production-phaseless "ngspice that prints the mean but not the phases" -body {
    produce phaseless
} -returnCodes error -match glob -result {*code 15 failed: code_15: no value for vout_phase1}

test production-pass "the stand-in's straight table trims to code 16" -body {
    set result [produce good -mode chopped]
    list [dict get $result code] [format %.4f [dict get $result vout]] [last_line good]
} -result {16 1.1998 {part=case_good status=pass mode=chopped code=16 vout=1.199800 error_pct=-0.0167 phase1=1.202800 phase2=1.196800 steps=5 runs=5 seconds=T}}

# The stand-in reads its code from the pins, so code 19 read with its bits reversed would give
# 25 (1.2250 V) and read from TRIM4 alone 16 (1.1998 V).
test production-pins "code 19 drives TRIM0, TRIM1 and TRIM4 high" -body {
    format %.4f [::trim::simulate [real_settings pins chopped] 19]
} -result 1.2082

test production-sweep "the sweep deck holds the temperatures of pvt and prints the table" -body {
    set result [produce good -sweep 1]
    set channel [open [file rootname [dict get $result sweep_log]].sp]
    set text [read $channel]
    close $channel
    list [regexp -all -inline -line {^let temperatures\[\d\] = \S+$} $text] \
        [regexp -line {^print temperatures vout_trim$} $text]
} -result {{{let temperatures[0] = -40} {let temperatures[1] = -15} {let temperatures[2] = 5} {let temperatures[3] = 27} {let temperatures[4] = 50} {let temperatures[5] = 75} {let temperatures[6] = 100} {let temperatures[7] = 125}} 1}

test production-above-range "a part above the target at code 0" -body {
    produce high
} -returnCodes error -match glob -result {*1.355000 V at code 0, still above the target*}

test production-below-range "a part below the target at code 31" -body {
    produce low
} -returnCodes error -match glob -result {*1.041800 V at code 31, still below the target*}

test production-coarse "a step too coarse to reach 0.5%" -body {
    produce coarse
} -returnCodes error -result {trim production: code 1 leaves -1.0000%, beyond 0.5%}

test production-fail-logged "a failed trim still writes its line" -body {
    catch {produce coarse}
    last_line coarse
} -result {part=case_coarse status=fail seconds=T reason="trim production: code 1 leaves -1.0000%, beyond 0.5%"}

test production-crash "ngspice that exits non-zero" -body {
    produce crash
} -returnCodes error -match glob -result {*code 15 failed: code_15: ngspice stopped *}

test production-silent "ngspice that prints no VOUT" -body {
    produce silent
} -returnCodes error -match glob -result {*code 15 failed: code_15: no value for vout_trim}

test production-garbage "ngspice that prints nan for VOUT" -body {
    produce garbage
} -returnCodes error -match glob -result {*code 15 failed: code_15: vout_trim is nan, not a finite number}

test production-fallback "an operating point that needed the transient fallback" -body {
    produce fallback
} -returnCodes error -match glob -result {*code 15 failed: code_15: ngspice found no operating point: *Transient op started}

test production-no-header "a header that is not there" -body {
    produce good -header [file join [temporaryDirectory] absent.spice]
} -returnCodes error -match glob -result {*-header names no readable file*}

foreach mode {good high low coarse crash silent garbage fallback phaseless} {
    file delete -force [file join [temporaryDirectory] trim_$mode]
}
foreach name {pins chopped continuous sweep} {
    file delete -force [file join [temporaryDirectory] trim_real_$name]
}
cleanupTests
