package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pvt_spread]

proc spread {folder} {
    global root
    return [exec tclsh [file join $root scripts pvt_spread.tcl] $folder 2>@1]
}

proc figure {text name} {
    regexp -line "^$name = (\\S+)$" $text -> value
    return $value
}

# KNOWN ANSWER, BOTH ORDERS
# known/tt is a run without samples, which must be left out.
foreach order {known reversed} {
    test spread-$order "two samples, $order order" -body {
        set text [spread [file join $cases $order]]
        list [figure $text vout_err_pct_min] [figure $text vout_err_pct_max] \
            [figure $text slope_uv_per_k_min] [figure $text slope_uv_per_k_max] \
            [figure $text slope_uv_per_k_sigma] [figure $text box_tc_ppm_mean] \
            [figure $text slope_code_correlation] [figure $text slope_uv_per_k_per_code]
    } -result {0.2000 0.6000 -36.00 92.00 90.51 40.00 1.000 10.67}
}

# BAD INPUT
test spread-garbled "a figure that is not a number" -body {
    spread [file join $cases garbled]
} -returnCodes error -match glob -result {*no slope_uv_per_k*}

test spread-missing "a run without its slope" -body {
    spread [file join $cases missing]
} -returnCodes error -match glob -result {*no slope_uv_per_k*}

test spread-empty "no runs" -body {
    spread [file join $cases known tt]
} -returnCodes error -match glob -result {*fewer than two runs*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
