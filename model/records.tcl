set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model spice.tcl]

# Usage: tclsh model/records.tcl FIT_FOLDER VVP OUT_FOLDER ?BURSTS?
# FIT_FOLDER holds a typical run of the model bench (model_parameters.spice, command.log).
lassign $argv fit_folder vvp out_folder

set burst_count 30
set seed 7
set supply 1.8
set clock_period 250e-9                ;# 4 MHz
set edge 1e-6                          ;# load steps with 1 us edges, as ldstep
set band 0.012                         ;# 1% of 1.200 V

proc uniform {low high} {
    return [expr {$low + ($high - $low)*rand()}]
}

proc median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count % 2} {
        return [lindex $sorted [expr {$count/2}]]
    }
    return [expr {([lindex $sorted [expr {$count/2 - 1}]] + [lindex $sorted [expr {$count/2}]])/2}]
}

proc main {} {
    global argv fit_folder vvp out_folder burst_count seed supply clock_period edge band root
    foreach path [list [file join $fit_folder model_parameters.spice] [file join $fit_folder command.log] $vvp] {
        if {![file exists $path]} {
            error "$path is missing"
        }
    }
    set channel [open [file join $fit_folder command.log]]
    set log [read $channel]
    close $channel
    if {![regexp -line {^code_model = (\d+)$} $log -> code]} {
        error "no code_model in [file join $fit_folder command.log]"
    }
    set osdi [file join $root build model livewake_ldo.osdi]
    set burst_count [expr {[llength $argv] > 3 ? [lindex $argv 3] : $burst_count}]
    if {![file exists $osdi]} {
        error "$osdi is missing (make model)"
    }

    # SEEDED BURSTS
    # Each burst wakes at 0.1 or 2 mA, holds it past READY, then steps between the two loads a
    # few times before EN falls. The off time runs from 200 us to 1 ms.
    expr {srand($seed)}
    set time 5e-6
    set enable [list 0 0]
    set load [list 0 1e-4]
    set bursts {}
    for {set burst 0} {$burst < $burst_count} {incr burst} {
        set start $time
        set level [expr {rand() < 0.5 ? 1e-4 : 2e-3}]
        lappend enable [expr {$start - 10e-9}] 0 $start $supply
        lappend load [expr {$start - $edge}] [lindex $load end] $start $level
        set wake_level $level
        set time [expr {$start + 20e-6}]
        set first_step $time
        set settled [list $time]
        set steps [expr {2 + int(3*rand())}]
        for {set step 0} {$step < $steps} {incr step} {
            set level [expr {$level > 1e-3 ? 1e-4 : 2e-3}]
            lappend load $time [lindex $load end] [expr {$time + $edge}] $level
            set time [expr {$time + [uniform 10e-6 30e-6]}]
            lappend settled $time
        }
        set stop $time
        lappend enable [expr {$stop - 10e-9}] $supply $stop 0
        lappend bursts [list $start $first_step $stop $wake_level $settled]
        set time [expr {$stop + [uniform 200e-6 1e-3]}]
    }
    set end [expr {$time - 100e-6}]

    # DECK
    ::spice::setup $out_folder "" "" $osdi
    set channel [open [file join $fit_folder model_parameters.spice]]
    set card [read $channel]
    close $channel
    set pins {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend pins [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
    }
    set body "$card\n"
    append body "Vsupply vdd 0 $supply\n"
    append body "Venable en_drive 0 PWL([join $enable])\nRenable en_drive en 1k\nCenable en 0 20f\n"
    append body [format "Vclock clock_drive 0 PULSE(0 %g 0 2n 2n %g %g)\n" $supply \
        [expr {$clock_period/2 - 2e-9}] $clock_period]
    append body "Rclock clock_drive clock 1k\nCclock clock 0 20f\n"
    append body "Vload load_control 0 PWL([join $load])\n"
    append body {
* SEQUENCER IN ICARUS
* The input bridge has one threshold. With a band between in_low and in_high an edge passes
* through X, and Verilog takes both 0 to X and X to 1 as rising edges, which clocked the
* counter twice on some edges and ended RAMP after 26 CLK in place of 32.
abridge_in [en clock] [en_d clock_d] logic_in
.model logic_in adc_bridge in_low=0.9 in_high=0.9
acosim [en_d clock_d] [en_bias_d en_bg_d en_ea_d ss_n_d pd_d ready_d] sequencer
abridge_out [en_bg_d en_ea_d ss_n_d pd_d ready_d] [en_bg en_ea ss_n pd ready] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n

* MODEL, DOMAIN CAPACITANCE AND LOAD
* The load follows its control in amperes and collapses below about 50 mV, so that it never
* pulls VOUT under ground while the macro is off.
}
    append body ".model sequencer d_cosim simulation=\"ivlng\" sim_args=\[\"[file normalize $vvp]\"\]\n"
    append body "Nldo vdd 0 vout en_bg en_ea ss_n pd [join $pins] livewake_nominal\n"
    append body "Cdomain vout 0 500p\nBload vout 0 I = v(load_control)*tanh(v(vout)/0.05)\n"
    append body [::spice::control_start] "\n"
    append body "save vout ready en\ntran 20n $end 0 50n\n"
    set index 0
    foreach burst $bursts {
        lassign $burst start first_step stop
        append body "meas tran r_$index when v(ready)=0.9 rise=1 td=$start\n"
        append body "meas tran w_$index when v(vout)=[expr {1.2 - $band}] rise=1 td=$start\n"
        append body "meas tran wmax_$index max v(vout) from=$start to=$first_step\n"
        append body "meas tran hi_$index max v(vout) from=r_$index to=$stop\n"
        append body "meas tran lo_$index min v(vout) from=r_$index to=$stop\n"
        append body "print r_$index w_$index wmax_$index hi_$index lo_$index\n"
        set segment 0
        foreach until [lindex $burst 4] {
            append body "meas tran level_${index}_$segment avg v(vout) from=[expr {$until - 2e-6}] to=$until\n"
            append body "print level_${index}_$segment\n"
            incr segment
        }
        incr index
    }
    append body ".endc"

    # RUN AND FIGURES
    set expect {}
    for {set index 0} {$index < $burst_count} {incr index} {
        lappend expect r_$index w_$index wmax_$index hi_$index lo_$index
    }
    set values [::spice::run records "duty-cycled record, model with the sequencer in Icarus" $body $expect]
    set wakes {}
    set errors {}
    set peaks {}
    set ready_leads {}
    set wakes_light {}
    set wakes_heavy {}
    set index 0
    foreach burst $bursts {
        lassign $burst start first_step stop level
        foreach name {r w wmax hi lo} {
            set $name [lindex [dict get $values ${name}_$index] 0]
        }
        if {$wmax > 1.2 + $band} {
            error "burst $index overshoots 1% after EN (VOUT [format %.4f $wmax] V), so its wake time is not the first entry"
        }
        set wake [expr {($w - $start)*1e6}]
        lappend wakes $wake
        lappend [expr {$level > 1e-3 ? "wakes_heavy" : "wakes_light"}] $wake
        lappend ready_leads [expr {($r - $w)*1e6}]
        lappend peaks [expr {max(abs($hi - 1.2), abs($lo - 1.2))*1e3}]
        for {set segment 0} {$segment < [llength [lindex $burst 4]]} {incr segment} {
            set volts [lindex [dict get $values level_${index}_$segment] 0]
            lappend errors [expr {abs($volts - 1.2)/1.2*100}]
        }
        incr index
    }
    set lines {}
    lappend lines [format "bursts = %d" $burst_count]
    lappend lines [format "code = %d" $code]
    lappend lines [format "record_ms = %.3f" [expr {$end*1e3}]]
    foreach name {wakes wakes_light wakes_heavy errors peaks ready_leads} unit {us us us pct mv us} {
        set values [set $name]
        lappend lines [format "%s_min_%s = %.3f" $name $unit [tcl::mathfunc::min {*}$values]]
        lappend lines [format "%s_typ_%s = %.3f" $name $unit [median $values]]
        lappend lines [format "%s_max_%s = %.3f" $name $unit [tcl::mathfunc::max {*}$values]]
    }
    set channel [open [file join $out_folder records.txt] w]
    puts $channel [join $lines \n]
    close $channel
    puts [join $lines \n]
}

if {[catch main message]} {
    puts stderr "records: $message"
    exit 1
}
