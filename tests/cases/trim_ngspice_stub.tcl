# Stands in for ngspice -b in the production trim cases. It reads the code from the deck's trim
# sources and prints VOUT from a straight table (1.1550 V at code 0, 2.8 mV a code).
lassign $argv mode deck
set channel [open $deck]
set text [read $channel]
close $channel

set code 0
foreach {-> bit level} [regexp -all -inline -line {^Vtrim(\d) \S+ 0 (\S+)$} $text] {
    if {$level > 0} {incr code [expr {1 << $bit}]}
}
set vout [expr {1.1550 + 0.0028*$code}]

switch $mode {
    good    {puts [format "vout_trim = %.10e" $vout]}
    high    {puts [format "vout_trim = %.10e" [expr {$vout + 0.2}]]}
    low     {puts [format "vout_trim = %.10e" [expr {$vout - 0.2}]]}
    coarse  {puts [format "vout_trim = %.10e" [expr {1.1550 + 0.033*$code}]]}
    crash   {puts "Error: no convergence in operating point"; exit 1}
    silent  {puts "No. of Data Rows : 1"}
    garbage {puts "vout_trim = nan"}
    fallback {puts "Note: Transient op started"; puts [format "vout_trim = %.10e" $vout]}
}
