package require math::linearalgebra

namespace eval ::fit {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable t_nominal 300.15
}

proc ::fit::thermal_voltage {kelvin} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann*$kelvin/$charge}]
}

# LINEAR LEAST SQUARES
# rows: regressor lists, targets: values. Returns the coefficients.
proc ::fit::linear {rows targets} {
    if {[llength $rows] != [llength $targets] || [llength $rows] < [llength [lindex $rows 0]]} {
        error "linear fit: [llength $rows] rows for [llength [lindex $rows 0]] unknowns"
    }
    set count [llength [lindex $rows 0]]
    set normal [::math::linearalgebra::mkMatrix $count $count 0.0]
    set right [::math::linearalgebra::mkVector $count 0.0]
    foreach row $rows target $targets {
        for {set i 0} {$i < $count} {incr i} {
            lset right $i [expr {[lindex $right $i] + [lindex $row $i]*$target}]
            for {set j 0} {$j < $count} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $row $i]*[lindex $row $j]}]
            }
        }
    }
    return [::math::linearalgebra::solveGauss $normal $right]
}

proc ::fit::polynomial {xs ys order} {
    set rows {}
    foreach x $xs {
        set row {}
        for {set k 0} {$k <= $order} {incr k} {
            lappend row [expr {pow($x, $k)}]
        }
        lappend rows $row
    }
    return [linear $rows $ys]
}

proc ::fit::evaluate {coefficients x} {
    set sum 0.0
    set k 0
    foreach c $coefficients {
        set sum [expr {$sum + $c*pow($x, $k)}]
        incr k
    }
    return $sum
}

# PNP UNIT LAW
#   VBE = n VT ln(I/IS) - XTI VT ln(T/T0) - EG (T/T0 - 1)
# is linear in n, n ln(IS), XTI and EG. points: {celsius current vbe}
proc ::fit::pnp_law {points} {
    variable t_nominal
    set regressors {}
    set targets {}
    foreach point $points {
        lassign $point celsius current vbe
        set kelvin [expr {$celsius + 273.15}]
        set vt [thermal_voltage $kelvin]
        lappend regressors [list [expr {$vt*log($current)}] [expr {-$vt}] \
            [expr {-$vt*log($kelvin/$t_nominal)}] [expr {-($kelvin/$t_nominal - 1)}]]
        lappend targets $vbe
    }
    lassign [linear $regressors $targets] n n_ln_is xti eg
    set law [dict create pnp_n $n pnp_is [expr {exp($n_ln_is/$n)}] pnp_xti $xti pnp_eg $eg]
    set worst 0.0
    foreach point $points {
        lassign $point celsius current vbe
        set error [expr {abs([vbe $law $current [expr {$celsius + 273.15}]] - $vbe)}]
        set worst [expr {max($worst, $error)}]
    }
    dict set law worst_v $worst
    return $law
}

proc ::fit::vbe {law current kelvin {is_scale 1.0}} {
    variable t_nominal
    set vt [thermal_voltage $kelvin]
    dict with law {}
    return [expr {$pnp_n*$vt*log($current/($pnp_is*$is_scale)) - $pnp_xti*$vt*log($kelvin/$t_nominal)
        - $pnp_eg*($kelvin/$t_nominal - 1)}]
}

# CORE BALANCE, AS IN THE MODEL
# Returns VBG for a code at a temperature with the OTA offset vos = V(TA) - V(TB).
proc ::fit::core_vbg {parameters celsius code {vos 0.0}} {
    variable t_nominal
    dict with parameters {}
    set kelvin [expr {$celsius + 273.15}]
    set dt [expr {$kelvin - $t_nominal}]
    set scale [expr {$r1*(1 + $r_tc1*$dt + $r_tc2*$dt*$dt)}]
    set r1a [expr {$tap_a*$scale}]
    set r1b [expr {(1 - $tap_a)*$scale}]
    set r2_top [expr {($tap_b0 + $tap_b_step*$code)*$scale*(1 + $tap_tc*$dt)}]
    set r2_rest [expr {($branch_b - $tap_b0 - $tap_b_step*$code)*$scale*(1 + $tracking_tc*$dt + $tracking_tc2*$dt*$dt)}]
    set vt [thermal_voltage $kelvin]
    set current 1e-6
    for {set step 0} {$step < 12} {incr step} {
        set current_2 [expr {max(($current*$r1a + $vos)/$r2_top, 1e-9)}]
        set residual [expr {[vbe $parameters $current $kelvin] + $current*($r1a + $r1b)
            - [vbe $parameters $current_2 $kelvin 8.0] - $current_2*($r2_top + $r2_rest)}]
        set slope [expr {$pnp_n*$vt/$current + $r1a + $r1b
            - ($pnp_n*$vt/$current_2 + $r2_top + $r2_rest)*$r1a/$r2_top}]
        set current [expr {max($current - $residual/$slope, 1e-9)}]
    }
    return [expr {[vbe $parameters $current $kelvin] + $current*($r1a + $r1b)}]
}

# Gain from the OTA offset to VBG, by a 1 mV step either side
proc ::fit::core_gain {parameters celsius code} {
    return [expr {([core_vbg $parameters $celsius $code 1e-3] - [core_vbg $parameters $celsius $code -1e-3])/2e-3}]
}

# FAST PATH, AS IN THE MODEL
# Dead up to the window, then a transconductance that saturates at a largest current. The
# softplus of 1 mV rounds the corner.
proc ::fit::softplus {x} {
    set scale 0.001
    if {$x > 0} {
        return [expr {$x + $scale*log(1 + exp(-$x/$scale))}]
    }
    return [expr {$scale*log(1 + exp($x/$scale))}]
}

proc ::fit::fast_current {parameters excess} {
    dict with parameters {}
    return [expr {$current*tanh($gm*[softplus [expr {$excess - $window}]]/$current)}]
}

# points: {excess current}, residuals in uA
proc ::fit::fast_residuals {points parameters} {
    lmap point $points {
        lassign $point excess current
        expr {([fast_current $parameters $excess] - $current)*1e6}
    }
}

# DAMPED GAUSS-NEWTON
# residuals: command prefix called with a parameter dict, returning a list of residuals.
# Only the names in free move. Stops after a fixed count of steps.
proc ::fit::least_squares {residuals parameters free {steps 40}} {
    set lambda 1e-3
    set current [{*}$residuals $parameters]
    set cost [sum_squares $current]
    for {set step 0} {$step < $steps} {incr step} {
        set jacobian {}
        foreach name $free {
            set value [dict get $parameters $name]
            set delta [expr {abs($value)*1e-6 + 1e-9}]
            set moved $parameters
            dict set moved $name [expr {$value + $delta}]
            set column {}
            foreach after [{*}$residuals $moved] before $current {
                lappend column [expr {($after - $before)/$delta}]
            }
            lappend jacobian $column
        }
        set count [llength $free]
        set normal [::math::linearalgebra::mkMatrix $count $count 0.0]
        set right [::math::linearalgebra::mkVector $count 0.0]
        for {set i 0} {$i < $count} {incr i} {
            set sum 0.0
            foreach a [lindex $jacobian $i] r $current {
                set sum [expr {$sum - $a*$r}]
            }
            lset right $i $sum
            for {set j 0} {$j < $count} {incr j} {
                set sum 0.0
                foreach a [lindex $jacobian $i] b [lindex $jacobian $j] {
                    set sum [expr {$sum + $a*$b}]
                }
                lset normal $i $j $sum
            }
        }
        for {set i 0} {$i < $count} {incr i} {
            lset normal $i $i [expr {[lindex $normal $i $i]*(1 + $lambda)}]
        }
        set change [::math::linearalgebra::solveGauss $normal $right]
        set trial $parameters
        foreach name $free delta $change {
            dict set trial $name [expr {[dict get $parameters $name] + $delta}]
        }
        set trial_residuals [{*}$residuals $trial]
        set trial_cost [sum_squares $trial_residuals]
        if {$trial_cost < $cost} {
            set parameters $trial
            set current $trial_residuals
            set cost $trial_cost
            set lambda [expr {$lambda/10}]
        } else {
            set lambda [expr {$lambda*10}]
        }
    }
    return $parameters
}

proc ::fit::sum_squares {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value*$value}]
    }
    return $sum
}

# Residuals of the core fit: VBG in mV, and the gain from the OTA input in percent
proc ::fit::core_residuals {data parameters} {
    set residuals {}
    foreach point $data {
        lassign $point celsius code vbg gain
        lappend residuals [expr {([core_vbg $parameters $celsius $code] - $vbg)*1e3}]
        lappend residuals [expr {([core_gain $parameters $celsius $code]/$gain - 1)*100}]
    }
    return $residuals
}

# FIGURES
# Largest magnitude of a - b over paired lists
proc ::fit::worst_difference {first second} {
    if {[llength $first] != [llength $second] || [llength $first] == 0} {
        error "worst difference: [llength $first] against [llength $second] values"
    }
    set worst 0.0
    foreach a $first b $second {
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}

# Box-method TC in ppm/C: (max - min) / (1.2 V x span of temperature)
proc ::fit::box_tc {celsius volts} {
    if {[llength $celsius] != [llength $volts] || [llength $volts] < 2} {
        error "box TC: [llength $celsius] temperatures against [llength $volts] values"
    }
    set span [expr {[tcl::mathfunc::max {*}$celsius] - [tcl::mathfunc::min {*}$celsius]}]
    set spread [expr {[tcl::mathfunc::max {*}$volts] - [tcl::mathfunc::min {*}$volts]}]
    return [expr {$spread/(1.2*$span)*1e6}]
}
