package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl trim.tcl]

# A parameter of the row (fclk, chop), or the deck's default
proc setting {name default} {
    global env
    set key SIGNOFF_[string toupper $name]
    if {[info exists env($key)] && $env($key) ne ""} {
        return $env($key)
    }
    return $default
}

# KIT CELLS
# The command's netlist holds only the listed blocks, so the tie cell and every cell of the
# sequencer's netlist are copied from the kit's library, as signoff does for a deck.
proc kit_cells {sequencer path} {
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

proc main {} {
    global env root
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder [::ngspice::prepare $env(SIGNOFF_DIR) hsa]
    set fclk [setting fclk 4.4e6]
    set chop [setting chop 1]
    set sequencer [file join $root build ldo_seq.spice]
    if {![file exists $sequencer]} {
        error "$sequencer is missing (make seq)"
    }
    set cells [file join $folder burst_cells.spice]
    kit_cells $sequencer [file join $folder kit_cells.spice]
    set channel [open $cells w]
    puts $channel ".include $env(SIGNOFF_NETLIST)\n.include [file join $folder kit_cells.spice]"
    close $channel

    # TRIM AT 27 C
    # The search runs on ldo_analog alone in a deck of its own, because an operating point of
    # the macro leaves the sequencer's flops undefined, and a copy of ldo_analog left in the
    # burst's circuit, even unpowered, is evaluated at every time step. With nominal devices the
    # part is the same, so burst must not be given mismatch samples.
    set trim_deck [join [list "* burst: production trim at 27 C, 1.8 V and 1 mA" \
        ".include $env(SIGNOFF_HEADER)" ".include $cells" \
        ".include [file join $root cells ldo_analog.spice]" \
        ".include [file join $root benches ldo_dc.inc]" ".param chop=$chop" \
        ".control" "set numdgt=10" ".include [file join $root benches trim_declare.inc]" \
        "let chop_pins = 1" "let chop_chopped = @vmode\[dc\]" \
        ".include [file join $root benches trim_search.inc]" "print trim_code" ".endc" ".end"] \n]
    set text [::ngspice::run $folder trim $trim_deck\n]
    set code [lindex [dict get [::ngspice::parse trim $text {trim_code}] trim_code] 0]
    set code [expr {int(round($code))}]
    puts "trim_code = $code"

    # BURST AT THE CORNER
    set burst_deck [join [list "* burst at $env(SIGNOFF_CORNER) with code $code" \
        ".include $env(SIGNOFF_HEADER)" ".include $cells" \
        ".include [file join $root benches burst.sp]" \
        ".param fclk=$fclk chop=$chop trim_code=$code" ".end"] \n]
    set text [::ngspice::run $folder burst $burst_deck\n]
    set figures {level_wake level_light level_heavy vout_off_v ready_us ready_margin_us reg_err_pct}
    set values [::ngspice::parse burst $text $figures]
    foreach name $figures {
        puts "$name = [lindex [dict get $values $name] end]"
    }
}

if {[catch main message]} {
    puts stderr "burst: $message"
    exit 1
}
