namespace eval ::blocks {
    # 27 C is in the list so that the trim point is one of the compared temperatures
    variable temperatures {-40 -25 -10 5 20 27 35 50 65 80 95 110 125}
    variable middle_code 16
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # The production mode is chopped: the blocks and the transistors run as the mean of the two
    # static chopper phases. 0 runs them in continuous mode, the test mode.
    variable chopped 1
}

# ngspice lines that put a code on five sources named vtrim0 to vtrim4
proc ::blocks::code_lines {code_vector level_vector} {
    return [string map [list @CODE $code_vector @LEVEL $level_vector] {
let code_rest = @CODE
foreach bit 0 1 2 3 4
  let code_bit = code_rest - 2*floor(code_rest/2)
  alter vtrim$bit dc = code_bit*@LEVEL
  let code_rest = floor(code_rest/2)
end}]
}

proc ::blocks::trim_sources {} {
    set lines {}
    foreach bit {0 1 2 3 4} {
        lappend lines "Vtrim$bit trim$bit 0 0"
    }
    return [join $lines \n]
}

proc ::blocks::columns {values names} {
    set rows {}
    set count [llength [dict get $values [lindex $names 0]]]
    foreach name $names {
        if {[llength [dict get $values $name]] != $count} {
            error "column $name has [llength [dict get $values $name]] values, $count expected"
        }
    }
    for {set i 0} {$i < $count} {incr i} {
        set row {}
        foreach name $names {
            lappend row [lindex [dict get $values $name] $i]
        }
        lappend rows $row
    }
    return $rows
}

# KIT DEVICES
# One pnp_05v5_W3p40L3p40 unit at the Q1 current and one at the current of a Q2 unit, both
# following the core over temperature, and one core resistor unit. The branch current is taken
# as half of what the forced core draws, which includes the divider. The law only needs to be
# right near these currents.
proc ::blocks::devices {branch_currents} {
    variable temperatures
    set body [::spice::includes 0]
    append body {
Iq1 0 e1 dc 3u
XQ1 0 0 e1 sky130_fd_pr__pnp_05v5_W3p40L3p40
Iq2 0 e2 dc 0.4u
XQ2 0 0 e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
Vres r 0 0.1
XRunit r 0 0 sky130_fd_pr__res_high_po w=1.41 l=76
}
    append body [::spice::control_start] "\n"
    foreach celsius $temperatures current $branch_currents {
        append body "option temp = $celsius\nalter iq1 dc = $current\nalter iq2 dc = [expr {$current/8}]\nop\n"
        append body "let a_celsius = $celsius\nlet a_current = $current\nlet a_resistor = -0.1/i(vres)\n"
        append body "let a_vbe1 = v(e1)\nlet a_vbe2 = v(e2)\nprint a_celsius a_current a_resistor a_vbe1 a_vbe2\n"
    }
    append body ".endc"
    set names {a_celsius a_current a_resistor a_vbe1 a_vbe2}
    set values [::spice::run devices "pnp unit and resistor unit over temperature" $body $names]
    return [columns $values $names]
}

# CORE WITH VBG FORCED
# A sweep of the forcing source finds the balance V(TA) = V(TB): every code at 27 C, then
# the middle code over temperature. The slope there gives the gain from the OTA input to VBG.
proc ::blocks::core {vdd} {
    variable temperatures
    variable middle_code
    set body [::spice::includes]
    append body [string map [list @VDD $vdd] {
Vsupply vdd 0 @VDD
Vforce vbg 0 1.24
Xcore vbg vdiv ta tb trim0 trim1 trim2 trim3 trim4 vdd 0 bg_core
}]
    append body [trim_sources] "\n" [::spice::control_start] "\n"
    append body "setplot const\nlet code = 0\nlet code_rest = 0\nlet code_bit = 0\nlet level = $vdd\n"
    set balance {
  dc vforce 1.00 1.50 0.005
  let diff = v(ta) - v(tb)
  meas dc b_vbg when diff=0
  let b_high = b_vbg + 0.01
  let b_low = b_vbg - 0.01
  meas dc b_diff_high find diff at=b_high
  meas dc b_diff_low find diff at=b_low
  let b_slope = (b_diff_high - b_diff_low)/0.02
  meas dc b_vdiv find v(vdiv) at=b_vbg
  meas dc b_current find i(vforce) at=b_vbg
}
    append body "option temp = 27\nwhile code < 32\n"
    append body [code_lines code level] "\n" $balance
    append body "  let b_code = code\n  print b_code b_vbg b_slope b_vdiv b_current\n  let code = code + 1\nend\n"
    append body "let code = $middle_code\n" [code_lines code level] "\n"
    append body "foreach celsius $temperatures\n  option temp = \$celsius\n" $balance
    append body "  let b_celsius = \$celsius\n  print b_celsius b_vbg b_slope b_vdiv b_current\nend\n.endc"
    set values [::spice::run core "bg_core with VBG forced, balance per code and over temperature" $body \
        {b_code b_celsius b_vbg}]
    set rows [columns $values {b_vbg b_slope b_vdiv b_current}]
    set codes [dict get $values b_code]
    set celsius [dict get $values b_celsius]
    if {[llength $codes] != 32 || [llength $celsius] != [llength $temperatures]} {
        error "core: [llength $codes] codes and [llength $celsius] temperatures read"
    }
    return [dict create codes [lrange $rows 0 31] \
        temperatures [lmap t $celsius row [lrange $rows 32 end] {list $t {*}$row}]]
}

# BANDGAP BLOCK
# Core, OTA and bias ON at the middle code, loaded by the reference filter. In the closed loop
# V(TA) - V(TB) is the OTA offset that the core sees, in phase 1 in continuous mode and as the
# mean of the two static chopper phases in chopped mode. The wake from EN stays in phase 1, as
# the sequencer holds it through BG.
proc ::blocks::bandgap {vdd celsius_corner} {
    variable temperatures
    variable middle_code
    variable root
    variable chopped
    set circuit [string map [list @VDD $vdd] {
Vsupply vdd 0 @VDD
Xbias en ib_ota 0 0 0 vdd 0 bias
Xcore vbg vdiv ta tb trim0 trim1 trim2 trim3 trim4 vdd 0 bg_core
Xota ta tb vbg ib_ota en ch1 ch2 vdd 0 bg_ota
Xfilter vdiv vref en en en vdd 0 ref_filter
Cwire_vbg vbg 0 20f
Cwire_vdiv vdiv 0 15f
}]
    append circuit ".include [file join $root benches chop_pins.inc]\n"
    set body [::spice::includes]
    append body $circuit "Ven en 0 $vdd\n" [trim_sources] "\n" [::spice::control_start] "\n"
    append body "setplot const\nlet code = $middle_code\nlet code_rest = 0\nlet code_bit = 0\nlet level = $vdd\n"
    append body [code_lines code level] "\n"
    append body ".include [file join $root benches chop_declare.inc]\nlet chop_volts = $vdd\n"
    foreach name {c_vbg1 c_vbg2 c_offset1 c_offset2} {
        append body "let $name = 0\n"
    }
    append body "foreach celsius $temperatures\n  option temp = \$celsius\n"
    foreach phase {1 2} {
        if {$phase == 2 && !$chopped} {
            append body "  let c_vbg2 = c_vbg1\n  let c_offset2 = c_offset1\n"
            continue
        }
        append body "  let chop_phase = $phase\n  .include [file join $root benches chop_phase.inc]\n  op\n"
        append body "  let c_vbg$phase = v(vbg)\n  let c_offset$phase = v(ta) - v(tb)\n"
    }
    append body "  let c_celsius = \$celsius\n  let c_vbg = (c_vbg1 + c_vbg2)/2\n"
    append body "  let c_offset = (c_offset1 + c_offset2)/2\n  print c_celsius c_vbg c_offset\nend\n.endc"
    set values [::spice::run bandgap "bandgap block on, OTA offset over temperature, mean of the chopper phases" \
        $body {c_celsius c_vbg c_offset}]
    set rows [columns $values {c_celsius c_vbg c_offset}]

    # SETTLING FROM EN AT THE CORNER TEMPERATURE
    # EN comes through 1 kOhm with 10 ns edges, as the sequencer drives it.
    set body [::spice::includes]
    append body $circuit "Vdrive drive 0 pulse(0 $vdd 100n 10n 10n 1 2)\nRen drive en 1k\n" [trim_sources] "\n"
    append body [::spice::control_start] "\n"
    append body "setplot const\nlet code = $middle_code\nlet code_rest = 0\nlet code_bit = 0\nlet level = $vdd\n"
    append body [code_lines code level] "\n"
    append body "option temp = $celsius_corner\ntran 10n 10u\n"
    append body "let c_final = v(vbg)\[length(v(vbg)) - 1\]\n"
    append body "meas tran c_t99 when v(vbg)=0.99*c_final rise=1\n"
    append body "let c_settle = c_t99 - 100n\nprint c_final c_settle\n.endc"
    set values [::spice::run bandgap_wake "bandgap block, settling after EN" $body {c_final c_settle}]
    return [dict create rows $rows settle [lindex [dict get $values c_settle] 0] \
        final [lindex [dict get $values c_final] 0]]
}

# REGULATOR BLOCKS
# Error amplifier, pass stage and bias with VREF from a source at the core's VDIV. VOUT - VREF
# and PG at 2, 1 and 0.1 mA over temperature, then at the corner temperature the amplifier's
# transconductance with PG held, the capacitance at PG, and the bleeder current.
proc ::blocks::regulator {vdd vref celsius_corner} {
    variable temperatures
    set body [::spice::includes]
    append body [string map [list @VDD $vdd @VREF $vref] {
Vsupply vdd 0 @VDD
Ven en 0 @VDD
Voff off 0 0
Vref vref 0 @VREF
Xbias en 0 ib_ea ib_fast ib_bleed vdd 0 bias
Xea vref vout pg ib_ea en vdd 0 ea
Xpass pg vout vref en off ib_fast ib_bleed vdd 0 pass_stage
Rload vout 0 1.2k
Cwire_pg pg 0 60f
}]
    append body [::spice::control_start] "\nsetplot const\n"
    foreach name {d_vout2 d_pg2 d_out2 d_vout01 d_pg01 d_out01} {
        append body "let $name = 0\n"
    }
    append body "foreach celsius $temperatures\n  option temp = \$celsius\n"
    append body "  alter rload = 600\n  op\n  let d_vout2 = v(vout) - v(vref)\n  let d_pg2 = v(pg)\n  let d_out2 = v(vout)\n"
    append body "  alter rload = 12k\n  op\n  let d_vout01 = v(vout) - v(vref)\n  let d_pg01 = v(pg)\n  let d_out01 = v(vout)\n"
    append body "  alter rload = 1.2k\n  op\n  let d_vout1 = v(vout) - v(vref)\n  let d_pg1 = v(pg)\n  let d_out1 = v(vout)\n"
    append body "  let d_celsius = \$celsius\n"
    append body "  print d_celsius d_vout2 d_pg2 d_out2 d_vout01 d_pg01 d_out01 d_vout1 d_pg1 d_out1\nend\n.endc"
    set names {d_celsius d_vout2 d_pg2 d_out2 d_vout01 d_pg01 d_out01 d_vout1 d_pg1 d_out1}
    set values [::spice::run regulator "regulator blocks over temperature and load" $body $names]
    set rows [columns $values $names]

    # SMALL SIGNAL AND LIMITS AT THE CORNER TEMPERATURE
    set index [lsearch -exact $temperatures $celsius_corner]
    if {$index < 0} {
        set index [expr {[llength $temperatures] - 1}]
    }
    set pg [lindex $rows $index 8]
    set vout [lindex $rows $index 9]
    set body [::spice::includes]
    append body [string map [list @VDD $vdd @VREF $vref @PG $pg @VOUT $vout] {
Vsupply vdd 0 @VDD
Ven en 0 @VDD
Voff off 0 0
Vref vref 0 @VREF
Vfb fb 0 @VREF
Xbias en 0 ib_ea ib_fast ib_bleed vdd 0 bias
Xea vref fb pg ib_ea en vdd 0 ea
Vpg pg 0 @PG
Vpg2 pg2 0 dc @PG ac 1
Vout2 vout2 0 dc @VOUT ac 0
Xpass pg2 vout2 vref en off ib_fast ib_bleed vdd 0 pass_stage
}]
    set low [expr {$vref - 0.3}]
    set high [expr {$vref + 0.3}]
    append body [::spice::control_start] "\n" [string map [list @T $celsius_corner @VREF $vref @VDD $vdd @LOW $low @HIGH $high] {
setplot const
let e_current = 0
let e_gm = 0
let e_cpg = 0
let e_cmiller = 0
let e_bleed = 0
option temp = @T
dc vfb @LOW @HIGH 0.002
let ipg = i(vpg)
let e_current = max(abs(vecmax(ipg)), abs(vecmin(ipg)))
let e_high = @VREF + 0.002
let e_low = @VREF - 0.002
meas dc e_ipg_high find ipg at=e_high
meas dc e_ipg_low find ipg at=e_low
let e_gm = abs(e_ipg_high - e_ipg_low)/0.004
ac lin 1 1e6 1e6
let e_cpg = abs(i(vpg2))/(2*pi*1e6)
alter vpg2 ac = 0
alter vout2 ac = 1
ac lin 1 1e6 1e6
let e_cmiller = abs(i(vpg2))/(2*pi*1e6)
alter vpg2 dc = @VDD
op
let e_bleed = abs(i(vout2))
print e_current e_gm e_cpg e_cmiller e_bleed
.endc}]

    # Fast path: current into PG with VOUT moved either side of VREF
    set offsets {-0.15 -0.12 -0.09 -0.07 -0.05 -0.04 -0.03 -0.025 -0.02 -0.01 0 0.01 0.02 0.025 0.03 0.04 0.05
        0.07 0.09 0.12 0.15}
    set fast "alter vpg2 dc = $pg\ndc vout2 [expr {$vref - 0.16}] [expr {$vref + 0.16}] 0.001\nlet ifast = -i(vpg2)\n"
    foreach offset $offsets {
        append fast "meas dc f_current find ifast at=[expr {$vref + $offset}]\nprint f_current\n"
    }
    set body [string map [list "print e_current e_gm e_cpg e_cmiller e_bleed\n.endc" \
        "print e_current e_gm e_cpg e_cmiller e_bleed\n$fast.endc"] $body]
    set values [::spice::run amplifier "error amplifier transconductance, PG capacitance, bleeder, fast path" \
        $body {e_current e_gm e_cpg e_cmiller e_bleed f_current}]
    set small [dict create]
    foreach name {e_current e_gm e_cpg e_cmiller e_bleed} {
        dict set small $name [lindex [dict get $values $name] 0]
    }
    set currents [dict get $values f_current]
    if {[llength $currents] != [llength $offsets]} {
        error "amplifier: [llength $currents] fast path points for [llength $offsets] offsets"
    }
    dict set small fast [lmap offset $offsets current $currents {list $offset $current}]
    return [dict create rows $rows small $small]
}

# REFERENCE FILTER
# Rf Cf from the 63% point of VREF after SS_N rises, with VDIV held by a source.
proc ::blocks::filter {vdd vdiv celsius_corner} {
    set body [::spice::includes]
    append body [string map [list @VDD $vdd @VDIV $vdiv @T $celsius_corner] {
Vsupply vdd 0 @VDD
Vdiv vdiv 0 @VDIV
Vdrive drive 0 pulse(0 @VDD 100n 10n 10n 1 2)
Rss drive ss 1k
Xfilter vdiv vref ss 0 0 vdd 0 ref_filter
Cwire_vref vref 0 40f
}]
    append body [::spice::control_start] "\n" [string map [list @VDIV $vdiv @T $celsius_corner] {
option temp = @T
tran 5n 6u
meas tran f_t63 when v(vref)=0.632*@VDIV rise=1
let f_tau = f_t63 - 100n
print f_tau
.endc}]
    set values [::spice::run filter "reference filter time constant" $body {f_tau}]
    return [lindex [dict get $values f_tau] 0]
}

# TRANSISTORS
# ldo_analog with the extracted core in benches/ldo_dc.inc, the DC circuit of pvt and trim27.
# VOUT over temperature at one code and the corner's supply, in phase 1 or as the mean of the
# two static chopper phases, as the mode asks.
proc ::blocks::transistor_circuit {} {
    variable root
    return [join [list [::spice::includes] ".include $root/cells/ldo_analog.spice" ".include [tie_cell]" \
        ".include $root/benches/ldo_dc.inc"] \n]
}

# The command bench's netlist holds only the listed blocks, so the kit's tie cell is copied from
# the kit's cell library into the run folder.
proc ::blocks::tie_cell {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "tie cell: PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set channel [open $library]
    set lines {}
    set inside 0
    while {[gets $channel line] >= 0} {
        if {[string match ".subckt sky130_fd_sc_hd__conb_1 *" $line]} {
            set inside 1
        }
        if {$inside} {
            lappend lines $line
            if {[string match ".ends*" $line]} {
                break
            }
        }
    }
    close $channel
    if {![string match .ends* [lindex $lines end]]} {
        error "tie cell: $library holds no whole sky130_fd_sc_hd__conb_1"
    }
    set cell [join $lines \n]
    set path [file join $::spice::folder tie_cell.spice]
    set channel [open $path w]
    puts $channel $cell
    close $channel
    return $path
}

# Block netlist and tie cell in one file, for the production trim's deck
proc ::blocks::transistor_netlist {} {
    set path [file join $::spice::folder transistor_cells.spice]
    set channel [open $path w]
    puts $channel ".include $::spice::netlist\n.include [tie_cell]"
    close $channel
    return $path
}

proc ::blocks::transistor_temperatures {code vdd} {
    variable root
    variable temperatures
    variable chopped
    set body [transistor_circuit]
    append body "\n" [::spice::control_start] "\n.include $root/benches/chop_declare.inc\n"
    append body "let chop_pins = 1\nlet chop_chopped = $chopped\nlet chop_volts = $vdd\nalter vsupply dc = $vdd\n"
    append body "setplot const\nlet code = $code\nlet code_rest = 0\nlet code_bit = 0\nlet level = $vdd\n"
    append body [code_lines code level] "\n"
    append body "foreach celsius $temperatures\n  option temp = \$celsius\n  .include $root/benches/chop_op.inc\n"
    append body "  let t_celsius = \$celsius\n  let t_vout = chop_v\n  print t_celsius t_vout\nend\n.endc"
    set values [::spice::run transistor_temperatures "ldo_analog at code $code over temperature" $body \
        {t_celsius t_vout}]
    return [columns $values {t_celsius t_vout}]
}
