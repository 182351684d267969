namespace eval ::spice {
    variable folder .
    variable header ""
    variable netlist ""
    variable osdi ""
}

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl ngspice.tcl]

# Run folder, kit lines and block netlist for every deck that follows
proc ::spice::setup {folder header netlist osdi} {
    set ::spice::folder [::ngspice::prepare $folder]
    set ::spice::header $header
    set ::spice::netlist $netlist
    set ::spice::osdi $osdi
}

# Runs one deck and returns a dict of the scalars it printed, each name to a list of values
# in print order, through the runner and the checks of the production trim.
proc ::spice::run {name title body {expect {}}} {
    variable folder
    set text [::ngspice::run $folder $name "* $title\n$body\n.end\n"]
    return [::ngspice::parse $name $text $expect]
}

# Lines that bring in the kit, the blocks and, when asked, the compiled model
proc ::spice::includes {{blocks 1}} {
    variable header
    variable netlist
    set lines [list ".include $header"]
    if {$blocks} {
        lappend lines ".include $netlist"
    }
    return [join $lines \n]
}

proc ::spice::control_start {} {
    variable osdi
    set lines [list ".control" "set numdgt=10"]
    if {$osdi ne ""} {
        lappend lines "pre_osdi $osdi"
    }
    return [join $lines \n]
}
