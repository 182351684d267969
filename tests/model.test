package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model spice.tcl]
source [file join $root model fit.tcl]
source [file join $root model samples.tcl]
source [file join $root model blocks.tcl]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]

proc case_text {name} {
    set channel [open [file join $::root tests cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# A law close to the kit's unit, and a core near the drawn ratios
set law [dict create pnp_n 1.015 pnp_is 5.7e-18 pnp_xti 5.6 pnp_eg 1.11]
set core [dict merge $law [dict create r1 177800 r_tc1 5e-4 r_tc2 1.2e-6 tap_a 0.7 tap_b0 0.69 \
    tap_b_step 3.2e-4 branch_b 1.1 tap_tc 0 tracking_tc 0 tracking_tc2 0]]

# LOG PARSING
test parse-good "names with plot prefixes and node voltages, in print order" -body {
    set values [::ngspice::parse good [case_text model_good.log] {d_celsius d_vout2 v(o3_light)}]
    list [dict get $values d_celsius] [dict get $values v(o3_light)]
} -result {{-4.000000000e+01 1.250000000e+02} {1.1913518460e+00 1.2001672506e+00}}

test parse-garbled "a garbled number fails" -body {
    ::ngspice::parse garbled [case_text model_garbled.log] {d_celsius d_vout2}
} -returnCodes error -match glob -result {*garbled value*}

test parse-failed-measure "a failed measure fails even though its name was printed" -body {
    ::ngspice::parse failed [case_text model_failed.log] {b_vbg}
} -returnCodes error -match glob -result {*measure*failed*}

test parse-empty "an empty log fails" -body {
    ::ngspice::parse empty [case_text model_empty.log] {d_celsius}
} -returnCodes error -result {empty: no value for d_celsius}

test parse-fallback "an operating point that fell back to a transient one fails" -body {
    ::ngspice::parse fallback "Note: Transient op started\n[case_text model_good.log]" {d_celsius}
} -returnCodes error -match glob -result {fallback: *Transient op started*}

test parse-missing "a name that was not printed fails" -body {
    ::ngspice::parse good [case_text model_good.log] {d_pg1}
} -returnCodes error -result {good: no value for d_pg1}

test parse-nan "a value of nan fails, though Tcl reads it as a double" -body {
    ::ngspice::parse nan "d_celsius = 2.7e+01\nd_vout2 = nan\n" {d_celsius}
} -returnCodes error -result {nan: d_vout2 is nan, not a finite number}

test parse-error-line "an error line among good values fails" -body {
    ::ngspice::parse error "[case_text model_good.log]\nError: no such vector v(o9)\n" {d_celsius}
} -returnCodes error -match glob -result {error: Error: no such vector v(o9)}

# ONE RUNNER
# A divider of 1 kOhm over 2 kOhm from 1.8 V gives 1.2 V, and 0.6 mA out of the source, which
# ngspice reports as a negative current.
test run-divider "a real deck gives its known voltage and the sign of its current" -body {
    set folder [::ngspice::prepare [file join [temporaryDirectory] runner]]
    set text [::ngspice::run $folder divider "* divider\nV1 top 0 1.8\nR1 top mid 1k\nR2 mid 0 2k\n.control\nop\nlet mid_v = v(mid)\nlet source_ma = i(v1)*1000\nprint mid_v source_ma\n.endc\n.end\n"]
    set values [::ngspice::parse divider $text {mid_v source_ma}]
    list [format %.4f [dict get $values mid_v]] [format %.4f [dict get $values source_ma]]
} -result {1.2000 -0.6000}

test run-exit "a simulator that exits non-zero fails" -body {
    set folder [::ngspice::prepare [file join [temporaryDirectory] runner]]
    ::ngspice::run $folder stopped "* stopped\n" {sh -c {echo "x = 1"; exit 3}}
} -returnCodes error -match glob -result {stopped: ngspice stopped (*), see *stopped.log}

test run-stderr "an error line on stderr reaches the parser" -body {
    set folder [::ngspice::prepare [file join [temporaryDirectory] runner]]
    set text [::ngspice::run $folder noted "* noted\n" {sh -c {echo "x_v = 1.5"; echo "Error: no convergence" 1>&2}}]
    ::ngspice::parse noted $text {x_v}
} -returnCodes error -result {noted: Error: no convergence}

proc init_lines {compatibility} {
    set folder [::ngspice::prepare [file join [temporaryDirectory] runner] {*}$compatibility]
    set channel [open [file join $folder .spiceinit]]
    set text [read $channel]
    close $channel
    regexp -all -inline -line {^set (?:ngbehavior|num_threads)=\S+$} $text
}

test run-init "a run folder runs ngspice on one thread, in no compatibility mode" -body {
    init_lines {}
} -result {{set num_threads=1}}

test run-init-kit "a run folder for the kit's .lib selects the hsa mode" -body {
    init_lines hsa
} -result {{set num_threads=1} {set ngbehavior=hsa}}

# TIE CELL
test tie-cell "the kit's tie cell alone is copied" -body {
    ::spice::setup [file join [temporaryDirectory] tie] "" "" ""
    set channel [open [::blocks::tie_cell]]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $lines] [lindex $lines 0] [lindex $lines end]
} -result {4 {.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO} .ends}

test tie-cell-nokit "a kit without the cell library fails" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join [temporaryDirectory] nokit]
    ::spice::setup [file join [temporaryDirectory] tie] "" "" ""
    catch {::blocks::tie_cell} message
    set ::env(PDK_ROOT) $saved
    set message
} -match glob -result {*nokit*sky130_fd_sc_hd.spice*}

# PNP LAW
test pnp-law-recovered "the law is found again from VBE at two currents over temperature" -body {
    set points {}
    foreach celsius {-40 -10 27 65 95 125} {
        foreach current {3e-6 0.375e-6} {
            lappend points [list $celsius $current [::fit::vbe $law $current [expr {$celsius + 273.15}]]]
        }
    }
    set found [::fit::pnp_law $points]
    list [format %.4f [dict get $found pnp_n]] [format %.3f [dict get $found pnp_xti]] \
        [format %.4f [dict get $found pnp_eg]] [format %.3g [dict get $found pnp_is]] \
        [expr {[dict get $found worst_v] < 1e-9}]
} -result {1.0150 5.600 1.1100 5.7e-18 1}

test vbe-temperature "VBE falls by about 2 mV/K near 27 C" -body {
    set slope [expr {([::fit::vbe $law 3e-6 310.15] - [::fit::vbe $law 3e-6 290.15])/20}]
    expr {$slope < -1.5e-3 && $slope > -2.5e-3}
} -result 1

# CORE BALANCE
# With no offset the balance has a closed form: with u = (R2 above TB)/R1A and s = (R2 + R3)/R1,
# I1 R1 = n VT ln(8u) / (s/u - 1), and VBG = VBE1(I1) + I1 R1.
test core-closed-form "the Newton balance matches the closed form" -body {
    set kelvin 300.15
    set vt [::fit::thermal_voltage $kelvin]
    set code 16
    set u [expr {(0.69 + 3.2e-4*$code)/0.7}]
    set s [expr {1.1}]
    set drop [expr {1.015*$vt*log(8*$u)/($s/$u - 1)}]
    set expected [expr {[::fit::vbe $law [expr {$drop/177800}] $kelvin] + $drop}]
    format %.6f [expr {[::fit::core_vbg $core 27 $code] - $expected}]
} -result 0.000000

test core-code-rises "VBG rises with the code" -body {
    expr {[::fit::core_vbg $core 27 17] - [::fit::core_vbg $core 27 16] > 1e-3}
} -result 1

test core-gain-sign "a positive V(TA) - V(TB) lowers VBG, by more than ten" -body {
    set gain [::fit::core_gain $core 27 16]
    expr {$gain < -10 && $gain > -30}
} -result 1

# FITS
test polynomial "a quadratic is found again" -body {
    set xs {-67 -37 0 23 53 98}
    set ys [lmap x $xs {expr {2.0 - 0.5*$x + 0.01*$x*$x}}]
    lmap c [::fit::polynomial $xs $ys 2] {format %.6f $c}
} -result {2.000000 -0.500000 0.010000}

test least-squares "the damped search finds two parameters of a curve" -body {
    proc curve_residuals {points parameters} {
        lmap point $points {
            lassign $point x y
            expr {[dict get $parameters a]*exp([dict get $parameters b]*$x) - $y}
        }
    }
    set points [lmap x {0 1 2 3 4} {list $x [expr {3.0*exp(-0.4*$x)}]}]
    set found [::fit::least_squares [list curve_residuals $points] {a 1.0 b -0.1} {a b}]
    list [format %.4f [dict get $found a]] [format %.4f [dict get $found b]]
} -result {3.0000 -0.4000}

# FAST PATH
set fast [dict create window 0.02 gm 8e-4 current 80e-6]

test fast-dead "nothing at rest, and under 10 nA 5 mV inside the window" -body {
    expr {[::fit::fast_current $fast 0.0] < 1e-12 && [::fit::fast_current $fast 0.015] < 1e-8}
} -result 1

test fast-saturates "the current saturates at its largest value" -body {
    format %.1f [expr {[::fit::fast_current $fast 1.0]*1e6}]
} -result 80.0

test fast-fit "window, transconductance and largest current are found again" -body {
    set points [lmap excess {0.01 0.02 0.025 0.03 0.04 0.05 0.07 0.09 0.12 0.15} {
        list $excess [::fit::fast_current $fast $excess]
    }]
    set found [::fit::least_squares [list ::fit::fast_residuals $points] \
        {window 0.015 gm 5e-4 current 60e-6} {window gm current}]
    list [format %.4f [dict get $found window]] [format %.2e [dict get $found gm]] \
        [format %.2e [dict get $found current]]
} -result {0.0200 8.00e-04 8.00e-05}

# FIGURES
test worst-first-larger "the larger difference first" -body {
    format %.4f [::fit::worst_difference {1.2030 1.2000 1.1990} {1.2000 1.2005 1.1995}]
} -result 0.0030

test worst-last-larger "the larger difference last, and negative" -body {
    format %.4f [::fit::worst_difference {1.2000 1.2005 1.1995} {1.2000 1.2003 1.2035}]
} -result 0.0040

test worst-unequal "unequal lists fail" -body {
    ::fit::worst_difference {1.2 1.2} {1.2}
} -returnCodes error -match glob -result {*2 against 1*}

test worst-empty "empty lists fail" -body {
    ::fit::worst_difference {} {}
} -returnCodes error -match glob -result {*0 against 0*}

# A 30 ppm/C ramp over 165 K, rising and falling, and a bow with its top in the middle
test box-rising "a rising ramp of 30 ppm/C" -body {
    set celsius {-40 0 27 80 125}
    format %.3f [::fit::box_tc $celsius [lmap t $celsius {expr {1.2*(1 + 30e-6*($t - 27))}}]]
} -result 30.000

test box-falling "a falling ramp of 30 ppm/C" -body {
    set celsius {-40 0 27 80 125}
    format %.3f [::fit::box_tc $celsius [lmap t $celsius {expr {1.2*(1 - 30e-6*($t - 27))}}]]
} -result 30.000

test box-bow "a bow uses its highest and lowest point, not the ends" -body {
    format %.3f [::fit::box_tc {-40 42.5 125} {1.1990 1.2020 1.1995}]
} -result 15.152

test box-single "one temperature fails" -body {
    ::fit::box_tc {27} {1.2}
} -returnCodes error -match glob -result {*1 temperatures*}

# DRAWS
test draws-repeat "a seed gives the same draws again" -body {
    expr {[::samples::draw 3 7] eq [::samples::draw 3 7]}
} -result 1

test draws-sigma "the chopped OTA residual sigma comes back within 5% over 4000 draws" -body {
    set values [lmap draw [::samples::draw 4000 11] {dict get $draw ota_mismatch}]
    expr {abs([::samples::sigma $values]/19.1e-6 - 1) < 0.05}
} -result 1

test draws-residual-entries "the OTA draws take the named residual entries" -body {
    list [format %.3e [dict get $::samples::sigmas ota_mismatch]] [dict get $::samples::means ota_mismatch]
} -result {1.910e-05 -11.4e-6}

# 30 uV moves every OTA draw by exactly that, and leaves every other parameter alone.
test draws-residual-mean "a residual mean shifts the OTA draws and nothing else" -body {
    set saved [dict get $::samples::means ota_mismatch]
    dict set ::samples::means ota_mismatch 0.0
    set plain [::samples::draw 3 7]
    dict set ::samples::means ota_mismatch 30e-6
    set shifted [::samples::draw 3 7]
    dict set ::samples::means ota_mismatch $saved
    set moved {}
    set others 1
    foreach a $plain b $shifted {
        lappend moved [format %.1f [expr {([dict get $b ota_mismatch] - [dict get $a ota_mismatch])*1e6}]]
        set others [expr {$others && [dict remove $a ota_mismatch] eq [dict remove $b ota_mismatch]}]
    }
    list $moved $others
} -result {{30.0 30.0 30.0} 1}

test pins "code 19 is 10011 from TRIM0 up" -body {
    ::samples::pins 19
} -result {vdd vdd 0 0 vdd}

foreach folder {runner tie} {
    file delete -force [file join [temporaryDirectory] $folder]
}
cleanupTests
