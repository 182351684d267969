package require Tcl 8.6

namespace eval ::ngspice {
    variable errors {^\s*error|measure.*failed|no such vector|timestep too small|could not be simulated}
}

# RUN FOLDER
# ngspice reads .spiceinit from the folder it starts in. norefvalue keeps the progress of each
# transient out of the log, as signoff does for its decks. A header that calls the kit's .lib needs
# the hsa compatibility mode, which a plain ngspice does not select. Decks that include the
# model files themselves run without it, because hsa made the DC sweeps of the model's amplifier
# deck thirty times slower (27 s against 0.9 s).
proc ::ngspice::prepare {folder {compatibility {}}} {
    file mkdir $folder
    set lines [list "set num_threads=1" "set norefvalue"]
    if {$compatibility ne {}} {
        lappend lines "set ngbehavior=$compatibility" "set ng_nomodcheck"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $lines \n]
    close $channel
    return [file normalize $folder]
}

# ONE DECK
# Writes NAME.sp into the folder, runs it there and returns the log with stderr after it.
# stderr goes to a file of its own, because its notes would otherwise split printed lines.
proc ::ngspice::run {folder name text {command {ngspice -b}}} {
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    set notes [file join $folder $name.err]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    file delete $log $notes

    set here [pwd]
    cd $folder
    try {
        set status [catch {exec {*}$command $deck > $log 2> $notes} message]
    } finally {
        cd $here
    }
    if {![file exists $log]} {
        error "$name: ngspice wrote no log"
    }
    set text [read_file $log]
    if {[file exists $notes]} {
        append text \n [read_file $notes]
    }
    if {$status} {
        error "$name: ngspice stopped ($message), see $log"
    }
    return $text
}

proc ::ngspice::read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# LOG
# Scalars printed in a log, each name to a list of values in print order. An error line, a
# failed measure, a garbled or infinite number and a missing name each fail. A failed operating
# point falls back to a transient one without an error line, and can settle anywhere, so the
# fallback fails too.
proc ::ngspice::parse {name text expect} {
    variable errors
    foreach line [split $text \n] {
        if {[regexp -nocase {transient op started} $line]} {
            error "$name: ngspice found no operating point: [string trim $line]"
        }
        if {[regexp -nocase $errors $line]} {
            error "$name: [string trim $line]"
        }
    }

    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(?:[A-Za-z0-9_]+\.)?([A-Za-z_][A-Za-z0-9_()#]*) = (\S+)\s*$} $line -> key value]} {
            if {![string is double -strict $value]} {
                error "$name: garbled value '$value' for $key"
            }
            if {$value != $value || abs($value) > 1e300} {
                error "$name: $key is $value, not a finite number"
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
