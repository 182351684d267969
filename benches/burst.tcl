package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl wake.tcl]

proc main {} {
    ::wake::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT}
    global env root
    set folder [::ngspice::prepare $env(SIGNOFF_DIR) hsa]
    set fclk [::wake::setting fclk 4.4e6]
    set chop [::wake::setting chop 1]
    set cells [::wake::cells $folder]

    # TRIM AT 27 C
    # The search runs on ldo_analog alone in a deck of its own, as the settled level does (see
    # tcl/wake.tcl). With nominal devices the part is the same, so burst must not be given
    # mismatch samples.
    set trim_deck [::wake::dc_deck "* burst: production trim at 27 C, 1.8 V and 1 mA" $cells \
        $chop {} [list ".include [file join $root benches trim_search.inc]" "print trim_code"]]
    set text [::ngspice::run $folder trim $trim_deck\n]
    set code [lindex [dict get [::ngspice::parse trim $text {trim_code}] trim_code] 0]
    set code [expr {int(round($code))}]
    puts "trim_code = $code"

    # BURST AT THE CORNER
    set load [::ngspice::read_file [file join $root benches burst_load.inc]]
    set level [::wake::settled_level $folder $cells $chop $code $load]
    ::wake::run $folder $cells burst "fclk=$fclk chop=$chop trim_code=$code" $level \
        {level_wake level_light level_heavy vout_off_v t_settle_us overshoot_pct ready_us ready_margin_us reg_err_pct}
}

if {[catch main message]} {
    puts stderr "burst: $message"
    exit 1
}
