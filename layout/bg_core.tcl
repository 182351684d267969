# Start from an empty folder, because Magic would reload old cells and a missing GDS must
# mark a failed run.
file delete -force build/layout
file mkdir build/layout
cd build/layout
load bg_core
units microns
snap internal

# R1 TAP POSITION
# Units of the R1 string between VBG and TAP_A, the rest lie between TAP_A and E1.
set r1_units 10
set r1_above_tap 7

# SIZES FROM THE SCHEMATIC
set unit_length 76
set section_length 7.0
set short_length [expr {$unit_length - $section_length / 2}]
set r3_length 79.6          ;# the tt part then still trims at code 16
set segment_length 7.5
set top_length 30.3         ;# VDIV/VBG = 1.2/1.2296, the zero-TC VBG at tt
set divider_units 33
set divider_length 37
set cta_side 28

# PITCHES AND RULES
set track_pitch 0.75        ;# met3 0.4 wide, 0.35 apart
set track_width 0.4
set riser_pitch 0.8
set core_pitch 3.0          ;# 1.41 um poly, 1.59 um apart
set divider_pitch 2.2
set column_pitch 2.6        ;# one transmission gate a column
set trim_pitch 5.2          ;# two columns, so every tap lies under its first gate
set pnp_pitch 6.44          ;# the kit's array pitch, collector rings shared

# FLOORPLAN
set cap_corner {-1.5 0.5}
set pnp_corner {29.71 0}    ;# emitter exits fall between core columns
set core_left 26
set divider_left 96
set selector_left 97        ;# gate stubs clear of the core array's pins
set channel_tracks {A 15 B 25 SD 20 C 12}

# GEOMETRY HELPERS
proc snap_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set left [snap_grid [expr {min($x1, $x2)}]]
    set right [snap_grid [expr {max($x1, $x2)}]]
    set bottom [snap_grid [expr {min($y1, $y2)}]]
    set top [snap_grid [expr {max($y1, $y2)}]]
    box ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The met1 pad runs along x where a device's own met1 is short in y (gate contacts).
proc via1 {x y {pad vertical}} {
    if {$pad eq "vertical"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.215}] [expr {$x + 0.13}] [expr {$y + 0.215}]
    } else {
        rect metal1 [expr {$x - 0.215}] [expr {$y - 0.13}] [expr {$x + 0.215}] [expr {$y + 0.13}]
    }
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.16}] [expr {$x + 0.14}] [expr {$y + 0.16}]
    square via1 $x $y 0.13
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    square via2 $x $y 0.14
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.2}] [expr {$x + 0.25}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] [expr {$y + 0.25}]
    square via3 $x $y 0.16
}

# Places a generated device with its bounding box centred on x y and returns the box.
proc place {device name x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    lassign [box values] left bottom right top
    set width [expr {$right - $left}]
    set height [expr {$top - $bottom}]
    set left [snap_grid [expr {$x - $width / 2}]]
    set bottom [snap_grid [expr {$y - $height / 2}]]
    move to ${left}um ${bottom}um
    select clear
    return [list $left $bottom [expr {$left + $width}] [expr {$bottom + $height}]]
}

# CHANNELS
# Every net gets one met3 track in each channel it enters. Pins reach their track on a
# met2 stub, and nets in more than one channel are joined by met4 risers at the left.
set channel_base {}
set channel_nets {}
set track_span {}

# The inner taps, and the nodes of one tree level, never overlap along x, so each group
# shares one track of the selector channel.
proc track_key {channel net} {
    if {$channel ne "SD"} {return $net}
    if {[regexp {^S([0-9]+)$} $net - tap] && $tap >= 1 && $tap <= 31} {return taps}
    if {[regexp {^(M[0-3])_} $net - level]} {return $level}
    return $net
}

proc track_y {channel net} {
    global channel_base channel_nets channel_tracks track_pitch
    set key [track_key $channel $net]
    if {![dict exists $channel_nets $channel]} {dict set channel_nets $channel {}}
    set keys [dict get $channel_nets $channel]
    set index [lsearch -exact $keys $key]
    if {$index < 0} {
        set index [llength $keys]
        if {$index >= [dict get $channel_tracks $channel]} {
            error "channel $channel is full at $key"
        }
        dict lappend channel_nets $channel $key
    }
    return [expr {[dict get $channel_base $channel] + 0.5 + $index * $track_pitch}]
}

proc reach {channel net x} {
    global track_span
    set key [list $channel $net]
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] low high
        dict set track_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}

# Stub from a point already on met2 to the net's track.
proc stub {channel net x y} {
    set track [track_y $channel $net]
    set overhang [expr {$track > $y ? 0.16 : -0.16}]
    rect metal2 [expr {$x - 0.14}] [expr {$y - $overhang}] [expr {$x + 0.14}] [expr {$track + $overhang}]
    via2 $x $track
    reach $channel $net $x
}

proc pin {channel net x y {pad vertical}} {
    via1 $x $y $pad
    stub $channel $net $x $y
}

# RESISTORS
# Centre of the head contact at the top or bottom of a placed resistor.
proc head_y {bounds end} {
    lassign $bounds left bottom right top
    return [expr {$end eq "top" ? $top - 1.08 : $bottom + 1.08}]
}

proc resistor {name width length x y} {
    set device [dict get {0.69 sky130_fd_pr__res_high_po_0p69 1.41 sky130_fd_pr__res_high_po_1p41} $width]
    return [place $device $name $x $y w $width l $length guard 0]
}

# PNP ARRAY
# Q1 at the centre, the eight Q2 units around it, a ring of sixteen dummies. Every base is
# tied to the shared collector ring by local interconnect.
lassign $pnp_corner pnp_x pnp_y
set emitter_offset 3.35
for {set row 0} {$row < 5} {incr row} {
    for {set column 0} {$column < 5} {incr column} {
        set x [expr {$pnp_x + $column * $pnp_pitch}]
        set y [expr {$pnp_y + $row * $pnp_pitch}]
        box ${x}um ${y}um ${x}um ${y}um
        magic::gencell sky130::sky130_fd_pr__pnp_05v5_W3p40L3p40 Q_R${row}C$column
        select cell Q_R${row}C$column
        move to ${x}um ${y}um
        select clear
        rect locali [expr {$x + 0.35}] [expr {$y + 3.0}] [expr {$x + 1.2}] [expr {$y + 3.6}]
        via1 [expr {$x + $emitter_offset}] [expr {$y + $emitter_offset}]
    }
}

proc emitter {column row} {
    global pnp_x pnp_y pnp_pitch emitter_offset
    return [list [expr {$pnp_x + $column * $pnp_pitch + $emitter_offset}] \
                 [expr {$pnp_y + $row * $pnp_pitch + $emitter_offset}]]
}

proc ring {first last width} {
    lassign [emitter $first $first] x1 y1
    lassign [emitter $last $last] x2 y2
    set half [expr {$width / 2}]
    rect metal2 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    rect metal2 [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect metal2 [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    rect metal2 [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
}

ring 1 3 0.6
ring 0 4 0.6

# The dummy ring is VSS, so it also takes the substrate through a tap on the collector ring.
set tap_x [expr {$pnp_x + 0.38}]
set tap_y [expr {$pnp_y + $pnp_pitch + 1.5}]
square viali $tap_x $tap_y 0.085
square locali $tap_x $tap_y 0.2
via1 $tap_x $tap_y
lassign [emitter 0 1] ring_x
rect metal2 [expr {$tap_x - 0.14}] [expr {$tap_y - 0.3}] $ring_x [expr {$tap_y + 0.3}]

# Emitter exits leave upwards on met3 over the rings, then drop to met2 for the channel.
set exit_y [expr {$pnp_y + 4 * $pnp_pitch + 7.2}]
set exits {}
foreach {net column row} {E2 1 3 E1 2 2 VSS 3 4} {
    lassign [emitter $column $row] x y
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $exit_y
    via2 $x $exit_y
    lappend exits $net $x
}

# CTA
# Top plate to TAP_A, bottom plate (brought up to met4 at the right edge) to VSS. Both
# are reached by their risers from above.
lassign $cap_corner cap_x cap_y
set cap_bounds [place sky130_fd_pr__cap_mim_m3_1 CTA 0 0 w $cta_side l $cta_side]
select cell CTA
move to ${cap_x}um ${cap_y}um
select clear
set cap_width [expr {[lindex $cap_bounds 2] - [lindex $cap_bounds 0]}]
set cap_height [expr {[lindex $cap_bounds 3] - [lindex $cap_bounds 1]}]
set cap_centre_y [expr {$cap_y + $cap_height / 2}]
set cap_plate_x [expr {$cap_x + 1.5}]
set cap_bottom_x [expr {$cap_x + $cap_width - 0.24}]

# ROWS AND CHANNELS, BOTTOM TO TOP
proc channel_height {channel} {
    global channel_tracks track_pitch
    return [expr {[dict get $channel_tracks $channel] * $track_pitch + 0.5}]
}

dict set channel_base A [expr {$exit_y + 0.8}]
set core_centre [expr {[dict get $channel_base A] + [channel_height A] + 1.5 + 41.5}]
dict set channel_base B [expr {$core_centre + 41.5 + 1.5}]
set lower_bottom [expr {[dict get $channel_base B] + [channel_height B] + 1.5}]
set nmos_centre [expr {$lower_bottom + 11.8 + 1.5 + 2.5}]
dict set channel_base SD [expr {$nmos_centre + 2.5 + 1.5}]
set upper_centre [expr {[dict get $channel_base SD] + [channel_height SD] + 1.5 + 2.2}]
dict set channel_base C [expr {$upper_centre + 2.2 + 1.5}]

foreach {net x} $exits {
    stub A $net $x $exit_y
}

# CORE RESISTOR ARRAY
# R1 and R2 units alternate in one row, R2 at both ends, with a dummy beyond each end.
# A unit's top end takes the even node of its chain, so each chain snakes between the
# two channels.
proc chain_units {names lengths nodes} {
    set units {}
    foreach name $names length $lengths index [lsearch -all $names *] {
        set first [lindex $nodes $index]
        set second [lindex $nodes $index+1]
        if {$index % 2 == 0} {
            lappend units [list $name $length $first $second]
        } else {
            lappend units [list $name $length $second $first]
        }
    }
    return $units
}

set r1_names {}
set r1_nodes VBG
for {set i 0} {$i < $r1_units} {incr i} {
    if {$i < $r1_above_tap} {
        lappend r1_names R1A_$i
    } else {
        lappend r1_names R1B_[expr {$i - $r1_above_tap}]
    }
}
for {set i 1} {$i < $r1_above_tap} {incr i} {lappend r1_nodes A$i}
lappend r1_nodes TAP_A
for {set i 1} {$i < $r1_units - $r1_above_tap} {incr i} {lappend r1_nodes B$i}
lappend r1_nodes E1
set r1 [chain_units $r1_names [lrepeat $r1_units $unit_length] $r1_nodes]

# R2A is taken from its S32 end, so that S32 leaves at the top beside S0.
set r2a [lreverse [chain_units {R2A_6 R2A_5 R2A_4 R2A_3 R2A_2 R2A_1 R2A_0} \
    [concat $short_length [lrepeat 6 $unit_length]] {S32 C6 C5 C4 C3 C2 C1 VBG}]]
set r2b [chain_units {R2B_0 R2B_1 R2B_2 R3} \
    [list $short_length $unit_length $unit_length $r3_length] {S0 D1 D2 X3 E2}]
set r2 [concat $r2a $r2b]

set dummy [list RDUM_CORE_L $unit_length VSS VSS]
set core_units [list $dummy]
foreach unit $r2 index [lsearch -all $r2 *] {
    lappend core_units $unit
    if {$index < [llength $r1]} {lappend core_units [lindex $r1 $index]}
}
lappend core_units [list RDUM_CORE_R $unit_length VSS VSS]

foreach unit $core_units index [lsearch -all $core_units *] {
    lassign $unit name length top_net bottom_net
    set x [expr {$core_left + $index * $core_pitch}]
    set bounds [resistor $name 1.41 $length $x $core_centre]
    pin B $top_net $x [head_y $bounds top]
    pin A $bottom_net $x [head_y $bounds bottom]
}

# Joins two resistor heads through the gap between them and returns the gap's centre.
proc bar {x1 y1 x2 y2} {
    set middle [expr {($x1 + $x2) / 2}]
    rect metal1 $x1 [expr {$y1 - 0.3}] $middle [expr {$y1 + 0.3}]
    rect metal1 [expr {$middle - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$middle + 0.3}] [expr {max($y1, $y2) + 0.3}]
    rect metal1 $middle [expr {$y2 - 0.3}] $x2 [expr {$y2 + 0.3}]
    return $middle
}

# Runs a head out to the middle of the gap beside it, so that the stub there passes no body.
proc tab {x y offset} {
    rect metal1 $x [expr {$y - 0.3}] [expr {$x + $offset}] [expr {$y + 0.3}]
    return [expr {$x + $offset}]
}

# Draws a string whose units all run from the top head to the bottom one, so that current
# flows the same way in each. A bar through the gap joins a bottom head to the next top head.
# Returns, node by node, where the string is picked up, always in a gap.
proc string_row {names width lengths left pitch centre} {
    set pickup {}
    set previous {}
    foreach name $names length $lengths index [lsearch -all $names *] {
        set x [expr {$left + $index * $pitch}]
        set bounds [resistor $name $width $length $x $centre]
        set top [head_y $bounds top]
        if {$previous eq ""} {
            lappend pickup [list [tab $x $top [expr {-$pitch / 2}]] $top]
        } else {
            lassign $previous previous_x previous_bottom
            lappend pickup [list [bar $previous_x $previous_bottom $x $top] $previous_bottom]
        }
        set previous [list $x [head_y $bounds bottom]]
    }
    lassign $previous x bottom
    lappend pickup [list [tab $x $bottom [expr {$pitch / 2}]] $bottom]
    return $pickup
}

# Dummy with both heads on VSS, picked up by one stub over its body.
proc dummy {name width length x centre channel} {
    set bounds [resistor $name $width $length $x $centre]
    set top [head_y $bounds top]
    set bottom [head_y $bounds bottom]
    if {$channel eq "A"} {
        via1 $x $bottom
        pin A VSS $x $top
    } else {
        via1 $x $top
        pin $channel VSS $x $bottom
    }
}

# OUTPUT DIVIDER
# RDT and the 33 RDB units in one row with a dummy at each end. Every pickup goes down.
set divider_names RDT
set divider_lengths $top_length
set divider_nodes {VBG VDIV}
for {set i 0} {$i < $divider_units} {incr i} {
    lappend divider_names RDB_$i
    lappend divider_lengths $divider_length
    if {$i > 0} {lappend divider_nodes V$i}
}
lappend divider_nodes VSS
dummy RDUM_DIV_L 0.69 $divider_length $divider_left $core_centre A
set pickup [string_row $divider_names 0.69 $divider_lengths \
    [expr {$divider_left + $divider_pitch}] $divider_pitch $core_centre]
foreach node {VBG VDIV VSS} index [list 0 1 [expr {[llength $divider_nodes] - 1}]] {
    lassign [lindex $pickup $index] x y
    pin A $node $x $y
}
dummy RDUM_DIV_R 0.69 $divider_length \
    [expr {$divider_left + ([llength $divider_names] + 1) * $divider_pitch}] $core_centre A

# TRIM STRING
# The 32 segments in one row under the selector, a dummy at each end, RSEC beyond the left
# one. Tap S(k) is picked up between segments on the x of the PMOS input that it feeds in
# column 2k, so the two stubs are one line.
set trim_centre [expr {$lower_bottom + 6.0}]
set trim_left [expr {$selector_left + $column_pitch + 0.98}]
set segment_names {}
set segment_nodes {}
for {set i 0} {$i < 32} {incr i} {lappend segment_names RT_$i}
for {set i 0} {$i <= 32} {incr i} {lappend segment_nodes S$i}
dummy RDUM_TRIM_L 1.41 $segment_length [expr {$trim_left - $trim_pitch}] $trim_centre SD
set pickup [string_row $segment_names 1.41 [lrepeat 32 $segment_length] \
    $trim_left $trim_pitch $trim_centre]
foreach node [lrange $segment_nodes 0 31] place [lrange $pickup 0 31] {
    lassign $place x y
    pin SD $node $x $y
}
dummy RDUM_TRIM_R 1.41 $segment_length [expr {$trim_left + 32 * $trim_pitch}] $trim_centre SD

# The string's ends and RSEC meet the core's S0 and S32 in channel B, with S0 passing
# straight through the row to its gate.
lassign [lindex $pickup 0] x y
stub B S0 $x $y
lassign [lindex $pickup end] x y
pin B S32 $x $y
set x [expr {$trim_left - 2 * $trim_pitch}]
set bounds [resistor RSEC 1.41 $section_length $x $trim_centre]
pin B S0 $x [head_y $bounds bottom]
set top [head_y $bounds top]
pin B S32 [tab $x $top [expr {-$trim_pitch / 2}]] $top

# SELECTOR COLUMNS
# One transmission gate a column: the NMOS below the S/D channel, the PMOS above it and
# half a column to the right, so that their stubs never share an x. A gate of a later level
# sits midway between the two gates that drive its input, which keeps every node of the
# tree within a few columns. Code k picks node S(31-k).
set columns {}
set nodes {}
set places {}
for {set code 0} {$code < 32} {incr code} {
    lappend nodes S[expr {31 - $code}]
    lappend places [expr {2 * (31 - $code)}]
}
for {set level 0} {$level < 5} {incr level} {
    set next {}
    set next_places {}
    for {set j 0} {$j < [llength $nodes] / 2} {incr j} {
        set output [expr {$level == 4 ? "TB" : "M${level}_$j"}]
        set zero [lindex $nodes [expr {2 * $j}]]
        set one [lindex $nodes [expr {2 * $j + 1}]]
        set zero_place [lindex $places [expr {2 * $j}]]
        set one_place [lindex $places [expr {2 * $j + 1}]]
        lappend columns [list MS${level}_[expr {2 * $j}] $zero $output TRIM${level}_B TRIM$level $zero_place]
        lappend columns [list MS${level}_[expr {2 * $j + 1}] $one $output TRIM$level TRIM${level}_B $one_place]
        lappend next $output
        lappend next_places [expr {($zero_place + $one_place) / 2}]
    }
    set nodes $next
    set places $next_places
}

# TA dummy path, always on
set chain {TAP_A DA1 DA2 DA3 DA4 TA}
for {set i 0} {$i < 5} {incr i} {
    lappend columns [list MDA$i [lindex $chain $i] [lindex $chain $i+1] VDD VSS [expr {70 + $i}]]
}

# The gate contact left unused is too small alone for the met1 area rule.
proc pad {x y} {
    rect metal1 [expr {$x - 0.215}] [expr {$y - 0.13}] [expr {$x + 0.215}] [expr {$y + 0.13}]
}

proc nmos {device name width length x y a b gate} {
    place $device $name $x $y w $width l $length
    set side [expr {$length / 2 + 0.145}]
    set contact [expr {$y + max(0, $width / 2 - 0.215)}]
    pin SD $a [expr {$x - $side}] $contact
    pin SD $b [expr {$x + $side}] $contact
    pin B $gate $x [expr {$y - $width / 2 - 0.3}] horizontal
    pad $x [expr {$y + $width / 2 + 0.3}]
}

# The guard ring's top side carries met1 (viagt), which takes VDD up to channel C.
proc pmos {device name width length x y a b gate} {
    set bounds [place $device $name $x $y w $width l $length viagt 100]
    set side [expr {$length / 2 + 0.145}]
    set contact [expr {$y - max(0, $width / 2 - 0.215)}]
    pin SD $a [expr {$x - $side}] $contact
    pin SD $b [expr {$x + $side}] $contact
    pin C $gate $x [expr {$y + $width / 2 + 0.3}] horizontal
    pad $x [expr {$y - $width / 2 - 0.3}]
    pin C VDD [expr {$x + 0.55}] [expr {$y + $width / 2 + 0.835}] horizontal
    return $bounds
}

set well {}
foreach column $columns {
    lassign $column name a b ngate pgate place
    set x [expr {$selector_left + $place * $column_pitch}]
    nmos sky130_fd_pr__nfet_01v8_lvt ${name}N 2 0.15 $x $nmos_centre $a $b $ngate
    lappend well [pmos sky130_fd_pr__pfet_01v8_lvt ${name}P 2 0.35 \
        [expr {$x + $column_pitch / 2}] $upper_centre $a $b $pgate]
}

# TRIM INVERTERS
# Standard-threshold devices, two columns clear of the lvt implant.
set first 77
for {set bit 0} {$bit < 5} {incr bit} {
    set x [expr {$selector_left + ($first + $bit) * $column_pitch}]
    nmos sky130_fd_pr__nfet_01v8 MTN$bit 0.42 0.15 $x $nmos_centre TRIM${bit}_B VSS TRIM$bit
    lappend well [pmos sky130_fd_pr__pfet_01v8 MTP$bit 0.84 0.15 \
        [expr {$x + $column_pitch / 2}] $upper_centre TRIM${bit}_B VDD TRIM$bit]
}

# One well under the whole PMOS row, so that neighbouring wells never sit closer than
# the well spacing.
set well_left [tcl::mathfunc::min {*}[lmap bounds $well {lindex $bounds 0}]]
set well_right [tcl::mathfunc::max {*}[lmap bounds $well {lindex $bounds 2}]]
set well_bottom [tcl::mathfunc::min {*}[lmap bounds $well {lindex $bounds 1}]]
set well_top [tcl::mathfunc::max {*}[lmap bounds $well {lindex $bounds 3}]]
rect nwell $well_left $well_bottom $well_right $well_top

# RISERS
# Nets in more than one channel, TAP_A and VSS also down to the plates of CTA.
set riser_x [dict create TAP_A $cap_plate_x VSS $cap_bottom_x]
set riser_bottom [dict create TAP_A $cap_centre_y VSS $cap_centre_y]
set slot 0
set channels_of {}
dict for {key span} $track_span {
    lassign $key channel net
    dict lappend channels_of $net $channel
}
dict for {net channels} $channels_of {
    if {[llength $channels] < 2 || $net eq "S0"} continue
    if {![dict exists $riser_x $net]} {
        dict set riser_x $net [expr {3.0 + $slot * $riser_pitch}]
        incr slot
    }
    set x [dict get $riser_x $net]
    set low {}
    set high {}
    foreach channel $channels {
        set y [track_y $channel $net]
        reach $channel $net $x
        via3 $x $y
        lappend low $y
        lappend high $y
    }
    set bottom [tcl::mathfunc::min {*}$low]
    if {[dict exists $riser_bottom $net]} {set bottom [dict get $riser_bottom $net]}
    rect metal4 [expr {$x - 0.2}] [expr {$bottom - 0.25}] [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$high] + 0.25}]
}

# TRACKS
dict for {key span} $track_span {
    lassign $key channel net
    lassign $span low high
    set y [track_y $channel $net]
    rect metal3 [expr {$low - 0.35}] [expr {$y - $track_width / 2}] [expr {$high + 0.35}] [expr {$y + $track_width / 2}]
}

# PORTS
foreach {net channel} {VBG B VDIV A TA SD TB SD TRIM0 B TRIM1 B TRIM2 B TRIM3 B TRIM4 B VDD SD VSS A} {
    lassign [dict get $track_span [list $channel $net]] low
    set y [track_y $channel $net]
    rect metal3 [expr {$low - 0.25}] [expr {$y - 0.2}] [expr {$low + 0.25}] [expr {$y + 0.2}]
    box [snap_grid [expr {$low - 0.25}]]um [snap_grid [expr {$y - 0.2}]]um [snap_grid [expr {$low + 0.25}]]um [snap_grid [expr {$y + 0.2}]]um
    label $net c metal3
    port make
}

# OUTPUT
select top cell
save bg_core
writeall force
gds write bg_core.gds
quit -noprompt
