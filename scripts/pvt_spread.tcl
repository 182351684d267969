set figures {trim_code vout_err_pct slope_uv_per_k box_tc_ppm}

proc read_run {path figures} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set run [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = ([-+0-9.eE]+)\s*$} $line -> name value]
                && [string is double -strict $value] && $name in $figures} {
            dict set run $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $run $name]} {
            error "$path: no $name"
        }
    }
    return $run
}

proc mean {values} {
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value}]}
    return [expr {$sum / [llength $values]}]
}

proc sigma {values} {
    set average [mean $values]
    set sum 0.0
    foreach value $values {set sum [expr {$sum + ($value - $average)**2}]}
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

proc correlation {xs ys} {
    set mx [mean $xs]
    set my [mean $ys]
    set sxy 0.0
    set sxx 0.0
    set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx)*($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx)**2}]
        set syy [expr {$syy + ($y - $my)**2}]
    }
    if {$sxx == 0 || $syy == 0} {
        return [list 0.0 0.0]
    }
    return [list [expr {$sxy / sqrt($sxx*$syy)}] [expr {$sxy / $sxx}]]
}

# RUNS
if {$argc != 1} {
    puts stderr "usage: tclsh scripts/pvt_spread.tcl FOLDER (a bench folder of signoff sim)"
    exit 2
}
# The row without samples runs beside the sampled one, so only sample folders are read.
set logs [lsort [glob -nocomplain -directory [lindex $argv 0] *_sample_*/run.log]]
if {[llength $logs] < 2} {
    puts stderr "fewer than two runs under [lindex $argv 0]"
    exit 1
}
foreach name $figures {set column($name) {}}
if {[catch {
    foreach path $logs {
        set run [read_run $path $figures]
        foreach name $figures {lappend column($name) [dict get $run $name]}
    }
} message]} {
    puts stderr $message
    exit 1
}

# FIGURES
set errors $column(vout_err_pct)
set slopes $column(slope_uv_per_k)
lassign [correlation $column(trim_code) $slopes] r per_code
puts [format "samples = %d" [llength $logs]]
puts [format "vout_err_pct_min = %.4f" [tcl::mathfunc::min {*}$errors]]
puts [format "vout_err_pct_max = %.4f" [tcl::mathfunc::max {*}$errors]]
puts [format "vout_err_pct_sigma = %.4f" [sigma $errors]]
puts [format "slope_uv_per_k_min = %.2f" [tcl::mathfunc::min {*}$slopes]]
puts [format "slope_uv_per_k_max = %.2f" [tcl::mathfunc::max {*}$slopes]]
puts [format "slope_uv_per_k_mean = %.2f" [mean $slopes]]
puts [format "slope_uv_per_k_sigma = %.2f" [sigma $slopes]]
puts [format "box_tc_ppm_mean = %.2f" [mean $column(box_tc_ppm)]]
puts [format "box_tc_ppm_max = %.2f" [tcl::mathfunc::max {*}$column(box_tc_ppm)]]
puts [format "code_min = %d" [expr {int([tcl::mathfunc::min {*}$column(trim_code)])}]]
puts [format "code_max = %d" [expr {int([tcl::mathfunc::max {*}$column(trim_code)])}]]
puts [format "slope_code_correlation = %.3f" $r]
puts [format "slope_uv_per_k_per_code = %.2f" $per_code]
