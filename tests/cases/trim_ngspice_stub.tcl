# Stands in for ngspice -b in the production trim cases. It reads the code and the mode from the
# deck's control lines and prints VOUT from a straight table (1.1550 V at code 0, 2.8 mV a code),
# with chopper phase 1 3 mV above it and phase 2 3 mV below.
lassign $argv mode deck
set channel [open $deck]
set text [read $channel]
close $channel

regexp -line {^let trim_try = (\d+)$} $text -> code
regexp -line {^let chop_chopped = (\d)$} $text -> chopped
set vout [expr {1.1550 + 0.0028*$code}]
set phase1 [expr {$vout + 0.003}]
set phase2 [expr {$chopped ? $vout - 0.003 : $phase1}]

proc report {vout phase1 phase2} {
    foreach name {vout_trim vout_phase1 vout_phase2} value [list $vout $phase1 $phase2] {
        puts [format "%s = %.10e" $name $value]
    }
}

switch $mode {
    good    {report [expr {($phase1 + $phase2)/2}] $phase1 $phase2}
    high    {report [expr {$vout + 0.2}] $phase1 $phase2}
    low     {report [expr {$vout - 0.2}] $phase1 $phase2}
    coarse  {report [expr {1.1550 + 0.033*$code}] $phase1 $phase2}
    crash   {puts "Error: no convergence in operating point"; exit 1}
    silent  {puts "No. of Data Rows : 1"}
    garbage {puts "vout_trim = nan"; puts "vout_phase1 = nan"; puts "vout_phase2 = nan"}
    fallback {puts "Note: Transient op started"; report $vout $phase1 $phase2}
    phaseless {puts [format "vout_trim = %.10e" $vout]}
}
