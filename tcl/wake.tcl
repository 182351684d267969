package require Tcl 8.6

# WAKE BENCHES
# enable and burst each run the macro's wake in a deck of its own, after a DC deck that gives
# the level VOUT settles to. That DC deck holds ldo_analog alone, because an operating point of
# the macro leaves the sequencer's flops undefined, and a copy of ldo_analog left in the wake's
# circuit, even unpowered, is evaluated at every time step.

namespace eval ::wake {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $::wake::root tcl ngspice.tcl]

# A parameter of the row (fclk, chop), or the bench's default
proc ::wake::setting {name default} {
    global env
    set key SIGNOFF_[string toupper $name]
    if {[info exists env($key)] && $env($key) ne ""} {
        return $env($key)
    }
    return $default
}

proc ::wake::require {names} {
    global env
    foreach name $names {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
}

# KIT CELLS
# The command's netlist holds only the listed blocks, so the tie cell and every cell of the
# sequencer's netlist are copied from the kit's library, as signoff does for a deck.
proc ::wake::kit_cells {sequencer path} {
    global env
    set names [list sky130_fd_sc_hd__conb_1]
    foreach name [regexp -all -inline {sky130_fd_sc_hd__\w+} [::ngspice::read_file $sequencer]] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set lines {}
    set inside 0
    set found {}
    foreach line [split [::ngspice::read_file $library] \n] {
        if {[regexp {^\.subckt (\S+)} $line -> name]} {
            set inside [expr {$name in $names}]
            if {$inside} {
                lappend found $name
            }
        }
        if {$inside} {
            lappend lines $line
            if {[string match .ends* $line]} {
                set inside 0
            }
        }
    }
    foreach name $names {
        if {$name ni $found} {
            error "kit cells: $library holds no $name"
        }
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# CELLS OF BOTH DECKS
# The blocks of the command's netlist and the kit's cells, in one file in the run folder
proc ::wake::cells {folder} {
    global env
    set sequencer [file join $::wake::root build ldo_seq.spice]
    if {![file exists $sequencer]} {
        error "$sequencer is missing (make seq)"
    }
    kit_cells $sequencer [file join $folder kit_cells.spice]
    set cells [file join $folder wake_cells.spice]
    set channel [open $cells w]
    puts $channel ".include $env(SIGNOFF_NETLIST)\n.include [file join $folder kit_cells.spice]"
    close $channel
    return $cells
}

# DC DECK OF LDO_ANALOG
# ldo_analog with the DC bench piece at the corner, the chopper pins driven and the trim and
# chopper variables declared; netlist adds lines to the circuit and control to the control
# section. The burst's 27 C trim and the settled level below are such decks.
proc ::wake::dc_deck {title cells chop netlist control} {
    global env
    set root $::wake::root
    return [join [concat [list $title ".include $env(SIGNOFF_HEADER)" ".include $cells" \
        ".include [file join $root cells ldo_analog.spice]" \
        ".include [file join $root benches ldo_dc.inc]" ".param chop=$chop"] $netlist \
        [list ".control" "set numdgt=10" ".include [file join $root benches trim_declare.inc]" \
        "let chop_pins = 1" "let chop_chopped = @vmode\[dc\]"] $control [list ".endc" ".end"]] \n]
}

# SETTLED LEVEL
# VOUT at the corner's temperature and supply, at one trim code, as the mean of the two static
# chopper phases in chopped mode; the chopped part settles there (chopmean holds the two within
# tenths of a millivolt). load is the wake's load as netlist lines on vout; the DC circuit's
# own 1.2 kOhm is taken out.
proc ::wake::settled_level {folder cells chop code load} {
    global env
    set root $::wake::root
    set deck [dc_deck "* settled level at $env(SIGNOFF_CORNER), code $code" $cells $chop \
        [list $load] [list "let chop_volts = @vsupply\[dc\]" "let trim_volts = @vsupply\[dc\]" \
        "let trim_try = $code" ".include [file join $root benches trim_apply.inc]" \
        "alter rload = 1e12" ".include [file join $root benches chop_op.inc]" \
        "let vout_settled = chop_v" "print vout_settled"]]
    set text [::ngspice::run $folder settled $deck\n]
    set level [lindex [dict get [::ngspice::parse settled $text {vout_settled}] vout_settled] 0]
    puts "vout_settled = $level"
    return $level
}

# WAKE
# The wake deck at the corner, given the settled level; prints the deck's figures.
proc ::wake::run {folder cells bench parameters level figures} {
    global env
    set deck [join [list "* $bench at $env(SIGNOFF_CORNER)" \
        ".include $env(SIGNOFF_HEADER)" ".include $cells" \
        ".include [file join $::wake::root benches $bench.sp]" \
        ".param $parameters vout_settled=$level" ".end"] \n]
    set text [::ngspice::run $folder $bench $deck\n]
    set values [::ngspice::parse $bench $text $figures]
    foreach name $figures {
        puts "$name = [lindex [dict get $values $name] end]"
    }
}
