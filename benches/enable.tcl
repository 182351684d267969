package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl wake.tcl]

# ENABLE AT THE CORNER
# The wake at code 16 against the level that VOUT settles to with the same code and load.
proc main {} {
    ::wake::require {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER PDK_ROOT}
    global env
    set folder [::ngspice::prepare $env(SIGNOFF_DIR) hsa]
    set fclk [::wake::setting fclk 3.6e6]
    set chop [::wake::setting chop 1]
    set cells [::wake::cells $folder]
    set level [::wake::settled_level $folder $cells $chop 16 "Rwake vout 0 600"]
    ::wake::run $folder $cells enable "fclk=$fclk chop=$chop trim_code=16" $level \
        {t_settle_us overshoot_pct}
}

if {[catch main message]} {
    puts stderr "enable: $message"
    exit 1
}
