namespace eval ::spice {
    variable folder .
    variable header ""
    variable netlist ""
    variable osdi ""
}

# Run folder, kit lines and block netlist for every deck that follows
proc ::spice::setup {folder header netlist osdi} {
    set ::spice::folder $folder
    set ::spice::header $header
    set ::spice::netlist $netlist
    set ::spice::osdi $osdi
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
}

# Runs one deck and returns a dict of the scalars it printed, each name to a list of values
# in print order. Fails on a non-zero exit, an error line, a failed measure or a missing name.
proc ::spice::run {name title body {expect {}}} {
    variable folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set channel [open $deck w]
    puts $channel "* $title"
    puts $channel $body
    puts $channel ".end"
    close $channel

    # ngspice reads .spiceinit from the folder it starts in
    set here [pwd]
    cd $folder
    # stderr goes to its own file, because its notes would otherwise split printed lines
    set status [catch {exec ngspice -b $name.sp > $name.log 2> $name.err} message]
    cd $here
    if {![file exists $log]} {
        error "$name: ngspice wrote no log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set channel [open [file join $folder $name.err]]
    set notes [read $channel]
    close $channel
    if {$status} {
        error "$name: ngspice stopped ($message), see $log"
    }

    return [parse $name $text\n$notes $expect]
}

# Scalars printed in a log, each name to a list of values in print order. An error line, a
# failed measure, a garbled number or a missing name fails.
proc ::spice::parse {name text expect} {
    # ERRORS IN THE LOG
    # A failed operating point falls back to a transient one without an error line, and its
    # values can sit anywhere, so the fallback fails the deck too.
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|measure.*failed|no such vector|timestep too small|could not be simulated|transient op started} $line]} {
            error "$name: $line"
        }
    }

    # SCALARS
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(?:[A-Za-z0-9_]+\.)?([A-Za-z_][A-Za-z0-9_()#]*) = (\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "$name: garbled value '$value' for $key"
            }
            dict lappend values $key $value
        }
    }
    foreach key $expect {
        if {![dict exists $values $key]} {
            error "$name: no value for $key"
        }
    }
    return $values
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
