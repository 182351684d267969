namespace eval ::samples {
    # Input offset of the bandgap OTA that each sample draws, V(TA) - V(TB) in volts, beyond the
    # systematic offset that the bandgap block run carries. In chopped mode, the production mode,
    # it is the chopped residual against the mean of the two static phases: -11.4 uV mean and
    # 19.1 uV sigma over 30 samples at tt (make chop_residual, seed 1). In continuous mode, the
    # test mode, it is the offset bench's sigma of one phase (0.456 mV, 100 samples at tt,
    # doc/offset_budget.rst).
    if {![info exists ::blocks::chopped] || $::blocks::chopped} {
        variable ota_residual_mean -11.4e-6
        variable ota_residual_sigma 19.1e-6
    } else {
        variable ota_residual_mean 0.0
        variable ota_residual_sigma 0.456e-3
    }

    # Sigmas of one draw, each from the run or kit figure named beside it
    variable unit_resistor [expr {2.06e-2/sqrt(1.41*76)}] ;# res_high_po 2.06%/sqrt(w l), core unit
    variable sigmas [dict create \
        is_q1_error     [expr {1.66e-2*0.13}] \
        is_q2_error     [expr {1.66e-2*0.13/sqrt(8)}] \
        r1a_error       [expr {$unit_resistor/sqrt(7)}] \
        r1b_error       [expr {$unit_resistor/sqrt(3)}] \
        r2_top_error    [expr {$unit_resistor/sqrt(7)}] \
        r2_bottom_error [expr {$unit_resistor/sqrt(4)}] \
        divider_error   [expr {0.032*hypot(2.06e-2/sqrt(0.69*40.4), 2.06e-2/sqrt(0.69*37*33))}] \
        ota_mismatch    $ota_residual_sigma \
        ea_mismatch     2.86e-3 \
    ]
    # is_q*: the kit's pnp_05v5 IS mismatch, 1.66% for the small device and 0.13 of that for
    #   W3p40L3p40, over the square root of the unit count (Q2 is eight units)
    # r*: the unit sigma over the square root of the units in each part of the strings
    # divider_error: the ratio moves by (1 - VDIV/VBG) times the top and bottom errors
    # ota_mismatch: the OTA residual above, as the mode asks
    # ea_mismatch: ea_offset bench, 30 samples, sigma of the first release's CI run (2.65 mV in the
    #   second release's, kept so that the model's figures stay comparable)
    variable means [dict create ota_mismatch $ota_residual_mean]
}

# Fixed-seed normal draws, Box-Muller on Tcl's own generator
proc ::samples::normal {} {
    set u [expr {max(rand(), 1e-12)}]
    set v [expr {rand()}]
    return [expr {sqrt(-2*log($u))*cos(2*acos(-1)*$v)}]
}

proc ::samples::draw {count seed} {
    variable sigmas
    variable means
    expr {srand($seed)}
    set draws {}
    for {set i 0} {$i < $count} {incr i} {
        set sample [dict create]
        dict for {name sigma} $sigmas {
            set mean [expr {[dict exists $means $name] ? [dict get $means $name] : 0.0}]
            dict set sample $name [expr {$mean + $sigma*[normal]}]
        }
        lappend draws $sample
    }
    return $draws
}

# .model card for the nominal part or one sample
proc ::samples::card {name parameters {sample {}}} {
    set merged [dict merge $parameters $sample]
    set fields {}
    dict for {key value} $merged {
        lappend fields "+ $key=$value"
    }
    return ".model $name livewake_ldo\n[join $fields \n]"
}

# Five trim pins for a code, tied to vdd or ground
proc ::samples::pins {code} {
    set pins {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend pins [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
    }
    return [join $pins]
}

proc ::samples::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values]/double([llength $values])}]
}

proc ::samples::sigma {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean)**2}]
    }
    return [expr {sqrt($sum/([llength $values] - 1))}]
}
