set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model spice.tcl]
source [file join $root model blocks.tcl]
source [file join $root model fit.tcl]
source [file join $root model samples.tcl]
source [file join $root tcl trim.tcl]

# Mismatch samples of the model in each CI run; make trim_yield asks for more
set sample_count 200
if {[info exists env(MODEL_SAMPLES)]} {
    set sample_count $env(MODEL_SAMPLES)
}
if {![string is integer -strict $sample_count] || $sample_count < 2} {
    puts stderr "model bench: MODEL_SAMPLES must be a count of at least 2, not '$sample_count'"
    exit 1
}

# FIT FROM THE BLOCK RUNS
proc fit_parameters {vdd celsius_corner core devices bandgap regulator ref_tau} {
    set dt_of {celsius {expr {$celsius - 27.0}}}

    # VBE law and resistor unit
    set points {}
    set dts {}
    set resistances {}
    foreach row $devices {
        lassign $row celsius current resistance vbe_q1 vbe_q2
        lappend points [list $celsius $current $vbe_q1] [list $celsius [expr {$current/8}] $vbe_q2]
        lappend dts [apply $dt_of $celsius]
        lappend resistances $resistance
    }
    set parameters [::fit::pnp_law $points]
    set law_worst [dict get $parameters worst_v]
    dict unset parameters worst_v
    lassign [::fit::polynomial $dts $resistances 2] unit unit_1 unit_2

    # R1 is ten core units, seven in R1A and three in R1B
    dict set parameters r1 [expr {10*$unit}]
    dict set parameters r_tc1 [expr {$unit_1/$unit}]
    dict set parameters r_tc2 [expr {$unit_2/$unit}]

    # Core balance: start from the drawn ratios, then fit
    dict set parameters tap_a 0.7
    dict set parameters tap_b0 0.7
    dict set parameters tap_b_step 3e-4
    dict set parameters branch_b 1.1
    dict set parameters tap_tc 0.0
    dict set parameters tracking_tc 0.0
    dict set parameters tracking_tc2 0.0
    set data {}
    set code 0
    foreach row [dict get $core codes] {
        lassign $row vbg slope
        lappend data [list 27 $code $vbg [expr {1.0/$slope}]]
        incr code
    }
    foreach row [dict get $core temperatures] {
        lassign $row celsius vbg slope
        lappend data [list $celsius $::blocks::middle_code $vbg [expr {1.0/$slope}]]
    }
    set parameters [::fit::least_squares [list ::fit::core_residuals $data] $parameters \
        {tap_a tap_b0 tap_b_step branch_b tap_tc tracking_tc tracking_tc2}]
    set core_worst 0.0
    foreach point $data {
        lassign $point celsius code vbg
        set core_worst [expr {max($core_worst, abs([::fit::core_vbg $parameters $celsius $code] - $vbg))}]
    }

    # Divider ratio
    set ratios {}
    set dts {}
    foreach row [dict get $core temperatures] {
        lassign $row celsius vbg slope vdiv
        lappend ratios [expr {$vdiv/$vbg}]
        lappend dts [apply $dt_of $celsius]
    }
    lassign [::fit::polynomial $dts $ratios 1] ratio ratio_1
    dict set parameters divider $ratio
    dict set parameters divider_tc [expr {$ratio_1/$ratio}]

    # OTA offset, and the bandgap block against the core model with it
    set dts {}
    set offsets {}
    foreach row [dict get $bandgap rows] {
        lassign $row celsius vbg offset
        lappend dts [apply $dt_of $celsius]
        lappend offsets $offset
    }
    lassign [::fit::polynomial $dts $offsets 2] offset_0 offset_1 offset_2
    dict set parameters ota_offset_0 $offset_0
    dict set parameters ota_offset_1 $offset_1
    dict set parameters ota_offset_2 $offset_2
    set bandgap_worst 0.0
    foreach row [dict get $bandgap rows] dt $dts {
        lassign $row celsius vbg
        set vos [::fit::evaluate [list $offset_0 $offset_1 $offset_2] $dt]
        set model [::fit::core_vbg $parameters $celsius $::blocks::middle_code $vos]
        set bandgap_worst [expr {max($bandgap_worst, abs($model - $vbg))}]
    }

    # Error amplifier gain and offset, pass device law
    set small [dict get $regulator small]
    set rows [dict get $regulator rows]
    set index [lsearch -exact $::blocks::temperatures 27]
    lassign [lindex $rows $index] celsius vout2 pg2 out2 vout01 pg01 out01
    if {$out01 <= $out2 || $pg01 <= $pg2} {
        error "regulator: VOUT or PG does not fall with the load at 27 C ($out01, $out2, $pg01, $pg2)"
    }
    set gain [expr {($pg01 - $pg2)/($out01 - $out2)}]
    set bleed [dict get $small e_bleed]
    set dts {}
    set offsets {}
    set strengths {}
    set thresholds {}
    foreach row $rows {
        lassign $row celsius vout2 pg2 out2 vout01 pg01 out01 vout1 pg1 out1
        lappend dts [apply $dt_of $celsius]
        lappend offsets [expr {$vout1 - ($pg1 - $vdd/2)/$gain}]
        set root_1 [expr {sqrt($out1/1.2e3 + $bleed)}]
        set root_2 [expr {sqrt($out2/600.0 + $bleed)}]
        set root_k [expr {($root_2 - $root_1)/($pg1 - $pg2)}]
        lappend strengths [expr {$root_k*$root_k}]
        lappend thresholds [expr {$vdd - $pg1 - $root_1/$root_k}]
    }
    foreach name {ea_offset pass_k pass_vth} values [list $offsets $strengths $thresholds] {
        lassign [::fit::polynomial $dts $values 2] c0 c1 c2
        dict set parameters ${name}_0 $c0
        dict set parameters ${name}_1 $c1
        dict set parameters ${name}_2 $c2
    }
    dict set parameters ea_gain $gain
    dict set parameters ea_gm [dict get $small e_gm]
    dict set parameters ea_current [dict get $small e_current]
    dict set parameters miller_capacitance [dict get $small e_cmiller]
    dict set parameters pg_capacitance [expr {[dict get $small e_cpg] - [dict get $small e_cmiller]}]
    dict set parameters bleed_current $bleed

    # Fast path, droop and rise sides apart
    set droop {}
    set rise {}
    foreach point [dict get $small fast] {
        lassign $point offset current
        if {$offset < 0} {
            lappend droop [list [expr {-$offset}] $current]
        } elseif {$offset > 0} {
            lappend rise [list $offset [expr {-$current}]]
        }
    }
    foreach side {droop rise} points [list $droop $rise] {
        set largest [tcl::mathfunc::max {*}[lmap point $points {lindex $point 1}]]
        if {$largest <= 0} {
            error "fast path: no $side current in the sweep"
        }
        set start [dict create window 0.02 gm [expr {$largest/0.1}] current [expr {1.2*$largest}]]
        set found [::fit::least_squares [list ::fit::fast_residuals $points] $start {window gm current}]
        dict for {key value} $found {
            dict set parameters ${side}_$key $value
        }
    }

    # Two equal poles reach 99% in 6.64 time constants
    dict set parameters bg_tau [expr {[dict get $bandgap settle]/6.64}]
    dict set parameters ref_tau $ref_tau

    return [dict create parameters $parameters law_worst $law_worst core_worst $core_worst \
        bandgap_worst $bandgap_worst]
}

# MODEL RUNS
# Instances named by a key, each with its own model card, trim pins and load
proc model_run {name title cards instances vdd temperatures} {
    set body "Vsupply vdd 0 $vdd\n[join $cards \n]\n"
    set outputs {}
    foreach instance $instances {
        lassign $instance key card code load
        append body "N$key vdd 0 o$key vdd vdd vdd 0 [::samples::pins $code] $card\n"
        append body "R$key o$key 0 $load\n"
        lappend outputs "v(o$key)"
    }
    append body "[::spice::control_start]\n"
    foreach celsius $temperatures {
        append body "option temp = $celsius\nop\nlet celsius = $celsius\nprint celsius\n"
        for {set i 0} {$i < [llength $outputs]} {incr i 100} {
            append body "print [join [lrange $outputs $i [expr {$i + 99}]]]\n"
        }
    }
    append body ".endc"
    set values [::spice::run $name $title $body {celsius}]
    if {[llength [dict get $values celsius]] != [llength $temperatures]} {
        error "$name: [llength [dict get $values celsius]] temperatures read"
    }
    set result [dict create]
    foreach instance $instances output $outputs {
        if {![dict exists $values $output]} {
            error "$name: no value for $output"
        }
        set volts [dict get $values $output]
        if {[llength $volts] != [llength $temperatures]} {
            error "$name: $output has [llength $volts] values"
        }
        dict set result [lindex $instance 0] $volts
    }
    return $result
}

proc table_lookup {table code} {
    return [lindex $table $code]
}

proc code_lookup {table code} {
    if {![dict exists $table $code]} {
        error "trim search asked for code $code, which the search decks did not simulate"
    }
    return [dict get $table $code]
}

# SEARCH IN STEP
# The bisection of the production search runs in step for every sample of a batch, one deck a
# step, so that a sample simulates only the codes that its search visits and the middle code
# instead of all 32. The first deck holds the middle code too, and a last one the bracketing
# codes that no step measured. Returns each sample's table of code to VOUT.
proc search_samples {cards first last} {
    set tables [dict create]
    set bounds [dict create]
    for {set index $first} {$index <= $last} {incr index} {
        dict set tables $index [dict create]
        dict set bounds $index [list 0 31]
    }
    set step 0
    while 1 {
        set instances {}
        for {set index $first} {$index <= $last} {incr index} {
            lassign [dict get $bounds $index] low high
            set wanted [expr {$step == 0 ? [list $::blocks::middle_code] : {}}]
            if {$high - $low > 1} {
                lappend wanted [expr {($low + $high)/2}]
            } else {
                lappend wanted $low $high
            }
            foreach code [lsort -unique -integer $wanted] {
                if {![dict exists $tables $index $code]} {
                    lappend instances [list ${index}_$code s$index $code 1.2k]
                }
            }
        }
        if {[llength $instances] == 0} {
            break
        }
        set values [model_run sample_codes_${first}_$step \
            "model samples from $first, search step $step at 27 C, 1.8 V, 1 mA" $cards $instances 1.8 27]
        dict for {key volts} $values {
            lassign [split $key _] index code
            dict set tables $index $code [lindex $volts 0]
        }
        for {set index $first} {$index <= $last} {incr index} {
            lassign [dict get $bounds $index] low high
            if {$high - $low > 1} {
                set try [expr {($low + $high)/2}]
                if {[dict get $tables $index $try] < 1.2} {
                    dict set bounds $index [list $try $high]
                } else {
                    dict set bounds $index [list $low $try]
                }
            }
        }
        incr step
    }
    return $tables
}

# Each sample is trimmed at 27 C, 1.8 V and 1 mA by the production search, then swept at 0.1 and
# 2 mA over temperature at the corner's supply. Samples go in batches, each with its search
# decks and one deck for the temperatures.
proc run_samples {parameters nominal draws vdd temperatures} {
    set batch 250
    set errors_27 {}
    set untrimmed {}
    set sample_codes {}
    set passed_27 0
    set passed_pvt 0
    set tcs {}
    set slopes {}
    for {set first 0} {$first < [llength $draws]} {incr first $batch} {
        set last [expr {min($first + $batch, [llength $draws]) - 1}]
        set cards [list $nominal]
        for {set index $first} {$index <= $last} {incr index} {
            lappend cards [::samples::card s$index $parameters [lindex $draws $index]]
        }
        set tables [search_samples $cards $first $last]

        set instances {}
        set batch_errors {}
        for {set index $first} {$index <= $last} {incr index} {
            set table [dict get $tables $index]
            set result [::trim::search [list code_lookup $table]]
            set error [expr {abs([dict get $result error_pct])}]
            lappend batch_errors $error
            lappend untrimmed [expr {1e3*([dict get $table $::blocks::middle_code] - 1.2)}]
            set code [dict get $result code]
            lappend sample_codes $code
            lappend instances [list ${index}_light s$index $code 12k] [list ${index}_heavy s$index $code 600]
        }
        set swept [model_run sample_temperatures_$first "model samples from $first over temperature at their codes" \
            $cards $instances $vdd $temperatures]

        for {set index $first} {$index <= $last} {incr index} {
            set error [lindex $batch_errors [expr {$index - $first}]]
            set light [dict get $swept ${index}_light]
            set heavy [dict get $swept ${index}_heavy]
            set worst 0.0
            foreach volts [concat $light $heavy] {
                set worst [expr {max($worst, abs($volts - 1.2)/1.2*100)}]
            }
            if {$error <= 0.5} {
                incr passed_27
            }
            if {$worst <= 2.5} {
                incr passed_pvt
            }
            lappend tcs [::fit::box_tc $temperatures $light]
            lappend slopes [expr {([lindex $light end] - [lindex $light 0])/([lindex $temperatures end] - [lindex $temperatures 0])*1e6}]
        }
    }
    return [dict create passed_27 $passed_27 passed_pvt $passed_pvt tcs $tcs slopes $slopes \
        untrimmed $untrimmed sample_codes $sample_codes]
}

proc main {} {
    global env root sample_count
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    # The model is compiled again into the run folder, so that a run never uses an object
    # older than model/livewake_ldo.va, also in the copies that the fault check makes.
    set osdi [file join $env(SIGNOFF_DIR) livewake_ldo.osdi]
    file delete $osdi
    if {[catch {exec -ignorestderr openvaf [file join $root model livewake_ldo.va] -o $osdi} message] || ![file exists $osdi]} {
        error "openvaf did not compile model/livewake_ldo.va: $message"
    }
    set vdd $env(SIGNOFF_VDD)
    set celsius_corner $env(SIGNOFF_TEMP)
    set seed [expr {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne "" ? $env(SIGNOFF_SEED) : 1}]
    ::spice::setup $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) ""
    set temperatures $::blocks::temperatures

    # BLOCK RUNS
    set core [::blocks::core $vdd]
    set currents [lmap row [dict get $core temperatures] {expr {abs([lindex $row 4])/2}}]
    set devices [::blocks::devices $currents]
    set bandgap [::blocks::bandgap $vdd $celsius_corner]
    set vdiv [lindex [dict get $core codes] $::blocks::middle_code 2]
    set regulator [::blocks::regulator $vdd $vdiv $celsius_corner]
    set ref_tau [::blocks::filter $vdd $vdiv $celsius_corner]

    # PARAMETERS
    set fitted [fit_parameters $vdd $celsius_corner $core $devices $bandgap $regulator $ref_tau]
    set parameters [dict get $fitted parameters]
    set channel [open [file join $env(SIGNOFF_DIR) model_parameters.spice] w]
    puts $channel "* livewake_ldo model parameters, corner $env(SIGNOFF_CORNER), fitted by model/model_bench.tcl"
    puts $channel [::samples::card livewake_nominal $parameters]
    close $channel
    set nominal [::samples::card livewake_nominal $parameters]

    # TRANSISTORS
    # The code comes from the production trim's search and deck, in its own folder and mode,
    # without its limit, so that a part beyond the trim range still gives figures.
    set trim_settings [dict create -header $env(SIGNOFF_HEADER) -netlist [::blocks::transistor_netlist] \
        -analog [file join $root cells ldo_analog.spice] -ngspice {ngspice -b} \
        -mode [expr {$::blocks::chopped ? "chopped" : "continuous"}] \
        -folder [::ngspice::prepare [file join $env(SIGNOFF_DIR) transistor_trim] hsa]]
    set transistor_trim [::trim::search [list ::trim::simulate $trim_settings]]
    set code_transistors [dict get $transistor_trim code]
    set transistor_rows [::blocks::transistor_temperatures $code_transistors $vdd]
    set transistor_vout [lmap row $transistor_rows {lindex $row 1}]

    # MODEL, NOMINAL PART
    ::spice::setup $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $osdi
    set instances {}
    for {set code 0} {$code < 32} {incr code} {
        lappend instances [list c$code livewake_nominal $code 1.2k]
    }
    set codes [model_run model_codes "model, every code at 27 C, 1.8 V, 1 mA" [list $nominal] $instances 1.8 27]
    set model_table [lmap code [lsort -integer [lmap key [dict keys $codes] {string range $key 1 end}]] {
        lindex [dict get $codes c$code] 0
    }]
    set model_trim [::trim::search [list table_lookup $model_table]]
    set code_model [dict get $model_trim code]
    set instances [list [list transistor_code livewake_nominal $code_transistors 1.2k] \
        [list own_code livewake_nominal $code_model 1.2k]]
    set swept [model_run model_temperatures "model over temperature, 1 mA" [list $nominal] $instances $vdd $temperatures]
    set model_vout [dict get $swept transistor_code]
    set dvout [expr {1e3*[::fit::worst_difference $model_vout $transistor_vout]}]

    # MISMATCH SAMPLES
    set samples [run_samples $parameters $nominal [::samples::draw $sample_count $seed] $vdd $temperatures]
    dict with samples {}

    # FIGURES
    puts [format "dvout_mv = %.4f" $dvout]
    puts [format "tc_mean_ppm = %.3f" [::samples::mean $tcs]]
    puts [format "yield_27c_pct = %.2f" [expr {100.0*$passed_27/$sample_count}]]
    puts [format "yield_pvt_pct = %.2f" [expr {100.0*$passed_pvt/$sample_count}]]
    puts "code_transistors = $code_transistors"
    puts "code_model = $code_model"
    puts "samples = $sample_count"
    puts [format "nominal_box_tc_ppm = %.3f" [::fit::box_tc $temperatures $model_vout]]
    puts [format "untrimmed_sigma_mv = %.3f" [::samples::sigma $untrimmed]]
    puts [format "trimmed_slope_sigma_uv_per_k = %.3f" [::samples::sigma $slopes]]
    puts [format "trimmed_slope_mean_uv_per_k = %.3f" [::samples::mean $slopes]]
    puts [format "codes_min = %d" [tcl::mathfunc::min {*}$sample_codes]]
    puts [format "codes_max = %d" [tcl::mathfunc::max {*}$sample_codes]]
    puts [format "pnp_law_worst_mv = %.4f" [expr {1e3*[dict get $fitted law_worst]}]]
    puts [format "core_fit_worst_mv = %.4f" [expr {1e3*[dict get $fitted core_worst]}]]
    puts [format "bandgap_fit_worst_mv = %.4f" [expr {1e3*[dict get $fitted bandgap_worst]}]]
    puts "TEMPERATURE, MODEL AND TRANSISTORS (V)"
    foreach celsius $temperatures model $model_vout transistor $transistor_vout {
        puts [format "%6.1f C  %.6f  %.6f" $celsius $model $transistor]
    }
}

if {[catch main message]} {
    puts stderr "model bench: $message"
    puts stderr $::errorInfo
    exit 1
}
