package require Tcl 8.6

namespace eval ::drift {
    variable kelvin 273.15
    variable reference_k 300.0 ;# ppm/K is taken of the value on the fitted line here
    variable share 0.1         ;# kind rule, a fraction of the slope through absolute zero
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable page_columns 4    ;# vectors beside the index in ngspice's 80 columns
}

# LOG TABLE
# The log form is the table that ngspice's print command makes of two or more vectors of one
# plot: a header "Index temperatures vout_light ...", then one row per index. The first vector is
# the temperature in C and its name begins with "temp". The value column is named, or else it is
# the second vector. A shorter vector leaves its cells empty.
# ngspice cuts a long table into pages that repeat the header, and splits a print wider than its
# 80 columns into tables that repeat only the index. Both kinds of page are joined by index.
proc ::drift::read_log {path {column {}}} {
    if {[catch {open $path} channel]} {
        error "drift: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq {}} {
        error "drift: $path is empty"
    }

    # PAGES
    # A page is a header and the rows under it. Title, rule and blank lines may stand between
    # the pages of one print, and any other line ends it.
    set pages {}
    set adjacent 0
    foreach line [split [string map [list \f \n \r {}] $text] \n] {
        if {[regexp {^Index\s+\S} $line]} {
            lappend pages [dict create names [lrange [regexp -all -inline {\S+} $line] 1 end] \
                rows {} adjacent $adjacent]
            set adjacent 1
        } elseif {[regexp {^\d+\t} $line] && $pages ne {}} {
            set page [lindex $pages end]
            dict lappend page rows $line
            lset pages end $page
        } elseif {[string trim $line] ne {} && ![regexp {^-+\s*$} $line] && ![regexp {^\s} $line]} {
            set adjacent 0
        }
    }

    # GROUPS
    # A page that repeats the header of the page before it and goes on with its next index
    # continues it.
    set groups {}
    foreach page $pages {
        set rows [dict get $page rows]
        set first [lindex [split [lindex $rows 0] \t] 0]
        if {$groups ne {} && [dict get $page adjacent]} {
            set group [lindex $groups end]
            if {[dict get $group names] eq [dict get $page names] && $first == [llength [dict get $group rows]]} {
                dict set group rows [concat [dict get $group rows] $rows]
                lset groups end $group
                continue
            }
        }
        lappend groups $page
    }

    # TABLES
    # A table starts at a group whose first vector is a temperature. The groups that follow it
    # are its further columns while each group before them filled the page width.
    variable page_columns
    set table {}
    for {set start 0} {$start < [llength $groups]} {incr start} {
        set names [dict get [lindex $groups $start] names]
        if {![regexp {^temp} [lindex $names 0]] || [llength $names] < 2} {
            continue
        }
        set candidate [list [lindex $groups $start]]
        for {set next [expr {$start + 1}]} {$next < [llength $groups]} {incr next} {
            set group [lindex $groups $next]
            if {![dict get $group adjacent] || [regexp {^temp} [lindex [dict get $group names] 0]]
                    || [llength [dict get [lindex $candidate end] names]] < $page_columns} {
                break
            }
            lappend candidate $group
        }
        set columns [lrange [concat {*}[lmap group $candidate {dict get $group names}]] 1 end]
        if {$column eq {} || $column in $columns} {
            set table $candidate
            break
        }
    }
    if {$table eq {}} {
        if {$column eq {}} {
            error "drift: $path holds no ngspice table of a temperature and a value"
        }
        error "drift: $path holds no ngspice table with the column $column"
    }
    if {$column eq {}} {
        set column [lindex [dict get [lindex $table 0] names] 1]
    }

    # ROWS
    set columns {}
    foreach group $table {
        set cells [read_rows $path [dict get $group names] [dict get $group rows]]
        if {$columns ne {} && [llength $cells] != [llength [lindex $columns 0 1]]} {
            error [format "drift: %s: the page of %s does not join the table: it holds %d rows, the table %d" \
                $path [join [dict get $group names] {, }] [llength $cells] [llength [lindex $columns 0 1]]]
        }
        set position 0
        foreach name [dict get $group names] {
            lappend columns [list $name [lmap row $cells {lindex $row $position}]]
            incr position
        }
    }
    set temperatures [lindex $columns 0 1]
    foreach pair $columns {
        if {[lindex $pair 0] eq $column} {
            set values [lindex $pair 1]
            break
        }
    }
    if {[llength [lsort -unique -real $temperatures]] < 2} {
        error "drift: $path: the table holds fewer than two temperatures"
    }
    return [dict create path $path column $column temperatures $temperatures values $values]
}

# The cells of one group's rows, each row checked for its index, its length and its numbers
proc ::drift::read_rows {path names lines} {
    variable number
    set rows {}
    foreach line $lines {
        set fields [split [string trimright $line \t] \t]
        set index [lindex $fields 0]

        # ngspice ends every cell with a tab, so a row without one was cut off.
        if {[string index $line end] ne "\t"} {
            error "drift: $path: row $index is cut short: $line"
        }
        if {$index != [llength $rows]} {
            error "drift: $path: row $index of the table comes out of order"
        }
        if {[llength $fields] < [llength $names] + 1} {
            error "drift: $path: the vectors of the table are of unequal length (a row is short at index $index)"
        }
        if {[llength $fields] > [llength $names] + 1} {
            error "drift: $path: row $index has more cells than the header: $line"
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "drift: $path: row $index does not parse as numbers: $line"
            }
        }
        lappend rows [lrange $fields 1 end]
    }
    return $rows
}

# FITS
# The free line value = a*T + b and the line through absolute zero value = s*T, both by least
# squares with T in kelvin. A PTAT value gives a = s and b = 0, a constant one gives a = 0.
proc ::drift::fit {temperatures values} {
    variable kelvin
    variable reference_k
    variable share
    set count [llength $temperatures]
    if {$count != [llength $values] || $count < 2} {
        error "drift: fit needs two or more temperatures, each with a value"
    }
    set sum_t 0.0
    set sum_v 0.0
    set sum_tt 0.0
    set sum_tv 0.0
    foreach celsius $temperatures value $values {
        set t [expr {$celsius + $kelvin}]
        set sum_t [expr {$sum_t + $t}]
        set sum_v [expr {$sum_v + $value}]
        set sum_tt [expr {$sum_tt + $t*$t}]
        set sum_tv [expr {$sum_tv + $t*$value}]
    }
    set spread [expr {$count*$sum_tt - $sum_t*$sum_t}]
    if {$spread <= 0} {
        error "drift: fit needs two or more distinct temperatures"
    }
    set a [expr {($count*$sum_tv - $sum_t*$sum_v) / $spread}]
    set b [expr {($sum_v - $a*$sum_t) / $count}]
    set s [expr {$sum_tv / $sum_tt}]
    set at_reference [expr {$a*$reference_k + $b}]
    if {$at_reference == 0} {
        error "drift: the value is zero at $reference_k K, so it has no drift in ppm/K"
    }

    # KIND
    if {abs($a) <= $share*abs($s)} {
        set kind constant
    } elseif {abs($a - $s) <= $share*abs($s)} {
        set kind ptat
    } else {
        set kind mixed
    }

    return [dict create slope $a intercept $b slope_through_zero $s \
        value_at_reference $at_reference reference_k $reference_k \
        uv_per_k [expr {$a*1e6}] ppm_per_k [expr {$a/$at_reference*1e6}] kind $kind]
}

proc ::drift::measure {path {column {}}} {
    set table [read_log $path $column]
    return [dict merge $table [fit [dict get $table temperatures] [dict get $table values]]]
}

# CHECK
# A PTAT drift of the wrong sign is a failure, not a smaller figure.
proc ::drift::expect_ptat {result sign} {
    if {$sign ni {positive negative}} {
        error "drift: the expected sign is positive or negative, not $sign"
    }
    set kind [dict get $result kind]
    if {$kind ne "ptat"} {
        error "drift: expected a PTAT drift, found a $kind one"
    }
    set slope [dict get $result slope]
    if {($sign eq "positive") != ($slope > 0)} {
        error [format "drift: expected a %s PTAT drift, found %.4g uV/K" $sign [dict get $result uv_per_k]]
    }
    return $result
}

# COMMAND LINE
proc ::drift::main {arguments} {
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        puts stderr "usage: tclsh tcl/drift.tcl LOGFILE ?column?"
        return 2
    }
    if {[catch {measure {*}$arguments} result]} {
        puts stderr $result
        return 1
    }
    puts [format "drift_column = %s" [dict get $result column]]
    puts [format "drift_temperatures = %d" [llength [dict get $result temperatures]]]
    puts [format "drift_value_at_300k = %.6g" [dict get $result value_at_reference]]
    puts [format "drift_uv_per_k = %.4f" [dict get $result uv_per_k]]
    puts [format "drift_ppm_per_k = %.4f" [dict get $result ppm_per_k]]
    puts [format "drift_through_zero_uv_per_k = %.4f" [expr {[dict get $result slope_through_zero]*1e6}]]
    puts [format "drift_kind = %s" [dict get $result kind]]
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::drift::main $::argv]
}
