# tomquad_array layout, run from build/layout by `make layout`

set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
drc off

# sizes (um), as in cells/tomquad_array.sp
set unit_side 22.36
set coupling_side 51.6
set gate_length 0.13
# switches: total width (um) and fingers
set switch_sizes {
    window {20 4}
    select {20 4}
    share  {12 2}
    clear  {90 18}
    hold   {2 1}
}

# spacing (um)
set unit_gap 1.6
set finger_pitch 0.51
set device_gap 2.4
set block_gap 1.5
set wire 0.3
set line_pitch 1.0
set control_pitch 1.5
set spine_pitch 1.0
set spaced_gap 1.0
set strip_gap 2.0
set unit_row_gap 4.2
set tile_gap 2.5
set coupling_gap 7.2

# tile placement: path index by row and column, each 2 x 2 quadrant holds every path
set paths {0 90 180 270}
set latin {
    {0 1 2 3}
    {2 3 0 1}
    {1 0 3 2}
    {3 2 1 0}
}
# side and bank of each row, so the two tiles of a side and bank sit on a diagonal
set row_side {P N N P}
set row_bank {A A B B}

# helpers
proc um {value} { return [format %.3fum [expr {round($value * 200.0) / 200.0}]] }

# Tiles of rows 0 and 2 are drawn upside down about their own origin, so rect and place map every
# y to y_origin + y_sign * y.
set y_origin 0.0
set y_sign 1

proc rect {layer x1 y1 x2 y2} {
    set y1 [expr {$::y_origin + $::y_sign * $y1}]
    set y2 [expr {$::y_origin + $::y_sign * $y2}]
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {type x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hwire {layer x1 x2 y} {
    set half [expr {$::wire / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    set half [expr {$::wire / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc place {cell x y} {
    set y [expr {$::y_origin + $::y_sign * $y}]
    box values [um $x] [um $y] [um $x] [um $y]
    if {$::y_sign < 0} {
        getcell $cell v child 0 0
    } else {
        getcell $cell child 0 0
    }
}

proc port_label {name layer x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    select area label
    port make
    select clear
}

# device cells
foreach {name size} $switch_sizes {
    lassign $size width fingers
    set finger [expr {$width / double($fingers)}]
    if {$name ne "hold" && $finger < 3.0} {
        error "$name: fingers of $finger um are too narrow for the straps"
    }
    cellname create $name
    load $name
    box values 0 0 0 0
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] [list \
        w $finger l $gate_length nf $fingers guard 0 conn_gates 1 gate_ring 0 viasrc 0 viadrn 0 \
        topc 0 botc 1]]
    save $name
    set half_width($name) [expr {$fingers * $finger_pitch / 2.0 + 0.15}]
    set finger_count($name) $fingers
    set finger_width($name) $finger
}

foreach {name side} [list unit $unit_side coupling $coupling_side] {
    cellname create $name
    load $name
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side]]
    save $name
}

cellname create tomquad_array
load tomquad_array

# Straps sit over the diffusion strips of a device: even strips on the upper strap, which leaves to
# the right, odd strips on the lower one, which leaves to the left, so a vertical stub from one
# never crosses the other. The strips stay in Metal1 and are picked up by one via stack each.
# Fixed strap heights need fingers of 3 um or more, the hold switches have their own.
proc strap_y {cell} {
    if {$cell eq "hold"} { return {0.45 -0.35} }
    return {1.0 -0.8}
}

proc gate_y {cell} {
    return [expr {-($::finger_width($cell) / 2.0 + 0.125)}]
}

proc strip_x {cell index} {
    return [expr {($index - $::finger_count($cell) / 2.0) * $::finger_pitch}]
}

# Draws a device at (x, y) with both straps and returns its pins: upper strap end on the right,
# lower strap end on the left, gate via.
proc device {cell x y {upper_end ""}} {
    place $cell $x $y
    lassign [strap_y $cell] upper lower
    set right [expr {$x + $::half_width($cell) + 0.6}]
    set left [expr {$x - $::half_width($cell) - 0.6}]
    if {$upper_end ne ""} { set right $upper_end }
    set first_even [expr {$x + [strip_x $cell 0]}]
    set first_odd [expr {$x + [strip_x $cell 1]}]
    set last_strip [expr {$x + [strip_x $cell $::finger_count($cell)]}]
    for {set index 0} {$index <= $::finger_count($cell)} {incr index} {
        set strip [expr {$x + [strip_x $cell $index]}]
        set strap [expr {$y + ($index % 2 == 0 ? $upper : $lower)}]
        via via1 $strip $strap
        rect m2 [expr {$strip - 0.1}] [expr {$strap - 0.4}] [expr {$strip + 0.1}] [expr {$strap + 0.4}]
        via via2 $strip $strap
    }
    hwire m3 $first_even $right [expr {$y + $upper}]
    hwire m3 $left [expr {max($first_odd, $last_strip - ($::finger_count($cell) % 2 ? 0 : $::finger_pitch))}] [expr {$y + $lower}]
    set gate [expr {$y + [gate_y $cell]}]
    # the single gate contact of a hold switch is too small a Metal2 piece on its own
    if {$cell eq "hold"} {
        rect m2 [expr {$x - 0.255}] [expr {$gate - 0.5}] [expr {$x + 0.255}] [expr {$gate + 0.1}]
    }
    via via2 $x $gate
    return [list $right [expr {$y + $upper}] $left [expr {$y + $lower}] $x $gate]
}

# centres of devices in a row from a left edge, each with its stubs clear of the next
proc row_of {cells left} {
    set centres {}
    foreach cell $cells {
        set centre [expr {$left + $::half_width($cell) + 0.6}]
        lappend centres $centre
        set left [expr {$centre + $::half_width($cell) + 0.6 + $::block_gap}]
    }
    return [list $centres [expr {$left - $::block_gap}]]
}

proc stub {x y1 y2 {via_type via2}} {
    vwire m3 $x $y1 $y2
    via $via_type $x $y2
}

# via stack from Metal3 up to Metal5, or on to TopMetal1
proc stack {x y {top 0}} {
    via via3 $x $y
    rect m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    via via4 $x $y
    if {$top} {
        rect m5 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        via via5 $x $y 0.62
    }
}

# substrate tie along a line, Metal1 with vias up to Metal2, or to Metal4 at its two ends
proc tie {left right y {metal4 0}} {
    rect psd $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    rect psc [expr {$left + 0.2}] [expr {$y - 0.08}] [expr {$right - 0.2}] [expr {$y + 0.08}]
    hwire m1 [expr {$left + 0.2}] [expr {$right - 0.2}] $y
    if {$metal4} {
        foreach x [list [expr {$left + 0.5}] [expr {$right - 0.5}]] {
            via via1 $x $y
            rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            via via2 $x $y
            rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
            via via3 $x $y
        }
        return
    }
    for {set x [expr {$left + 1.0}]} {$x < $right - 1.0} {set x [expr {$x + 4.0}]} {
        via via1 $x $y
    }
}

# tile geometry, from the tile origin on the VSS line next to its switches
set unit_pitch [expr {$unit_side + $unit_gap}]
set device_y 4.4
set island_y [expr {$device_y + 5.0}]
set unit_bottom [expr {$device_y + 9.6}]
set unit_top [expr {$unit_bottom + $unit_side}]
set column_pitch [expr {4 * $unit_pitch + $tile_gap}]
set array_width [expr {4 * $column_pitch}]

# nets of one tile: four units of one side and bank
proc tile_nets {row column} {
    set path [lindex $::paths [lindex $::latin $row $column]]
    set side [lindex $::row_side $row]
    set bank [lindex $::row_bank $row]
    set pair [expr {$path == 0 || $path == 180 ? "I" : "Q"}]
    set first [expr {$bank eq "A" ? 0 : 4}]
    set nets [dict create PATH PN$path$side EV EV$pair$bank]
    for {set k 0} {$k < 4} {incr k} {
        dict set nets SEL$k SEL${path}_[expr {$first + $k}]
    }
    # P0.P and P180.N share onto XIP, likewise round the other paths
    set cross [expr {$path == 180 || $path == 270}]
    set share_side [expr {($side eq "P") != $cross ? "P" : "N"}]
    dict set nets SHARE X$pair$share_side
    return $nets
}

# Line sets. Each row has its VSS line and its four path nodes next to its switches. Rows 0 and 1
# face each other across one strip, rows 2 and 3 across another, and the two rows of a strip share
# the select, EV and share lines in the middle of the strip, because they hold the same bank. A
# path node and a share node take each place in its group once over its two rows or strips, so
# their loads match.
proc path_order {row} {
    set side [lindex $::row_side $row]
    set order [lmap path $::paths {set path PN$path$side}]
    if {$row == 1} { set order [concat [lrange $order 1 end] [lindex $order 0]] }
    if {$row == 2} { set order [lreverse [concat [lrange $order 1 end] [lindex $order 0]]] }
    if {$row == 3} { set order [lreverse $order] }
    return $order
}

proc middle_order {strip} {
    set bank [expr {$strip == 0 ? "A" : "B"}]
    set first [expr {$strip == 0 ? 0 : 4}]
    set shares {XIP XIN XQP XQN}
    if {$strip == 1} { set shares [lreverse $shares] }
    set order {}
    foreach path {0 90} {
        for {set k $first} {$k < $first + 4} {incr k} { lappend order SEL${path}_$k }
    }
    lappend order EVI$bank shield.a {*}$shares shield.b EVQ$bank
    foreach path {180 270} {
        for {set k $first} {$k < $first + 4} {incr k} { lappend order SEL${path}_$k }
    }
    return $order
}

proc vss_net {net} {
    return [expr {$net eq "VSS" || [string match shield* $net]}]
}

proc spaced {net} {
    return [regexp {^(PN.*|X[IQ][PN]|P[0-9]+)$} $net]
}

proc spread {nets} {
    set offset 0.0
    set positions {}
    foreach net $nets {
        set spaced [spaced $net]
        if {$spaced && $offset > 0} { set offset [expr {$offset + $::spaced_gap}] }
        dict set positions $net $offset
        set step [expr {[regexp {^(SEL|EV|CLEAR|RSTQ)} $net] ? $::control_pitch : $::line_pitch}]
        set offset [expr {$offset + $step}]
        if {$spaced} { set offset [expr {$offset + $::spaced_gap}] }
    }
    return $positions
}

proc set_lines {key nets layer} {
    set ::lines($key) $nets
    set ::line_offset($key) [spread $nets]
    set ::line_layer($key) $layer
    set ::line_via($key) [expr {$layer eq "m2" ? "via2" : "via3"}]
    set ::depth($key) [tcl::mathfunc::max {*}[dict values $::line_offset($key)]]
}

for {set row 0} {$row < 4} {incr row} {
    set_lines $row [list VSS {*}[path_order $row] shield] m2
}
foreach strip {0 1} {
    set_lines m$strip [middle_order $strip] m2
}

# Row origins sit on the VSS line next to the switches. Rows 0 and 2 are upside down, their lines
# above them. Middle lines count up from the lower row's last line.
array set row_sign {0 -1 1 1 2 -1 3 1}
set row_origin(0) 0.0
foreach strip {0 1} {
    set lower [expr {2 * $strip}]
    set upper [expr {$lower + 1}]
    if {$strip == 1} {
        set row_origin(2) [expr {$row_origin(1) + 2 * $unit_top + $unit_row_gap}]
    }
    set middle_base($strip) [expr {$row_origin($lower) + $depth($lower) + 2 * $strip_gap}]
    set row_origin($upper) [expr {$middle_base($strip) + $depth(m$strip) + 2 * $strip_gap + $depth($upper)}]
}
for {set row 0} {$row < 4} {incr row} {
    set units_y($row) [expr {$row_sign($row) > 0 ? $row_origin($row) + $unit_bottom : $row_origin($row) - $unit_top}]
    set line_base($row) $row_origin($row)
    set line_sign($row) [expr {-$row_sign($row)}]
}
foreach strip {0 1} {
    set line_base(m$strip) $middle_base($strip)
    set line_sign(m$strip) 1
}

proc line_y {key net} {
    return [expr {$::line_base($key) + $::line_sign($key) * [dict get $::line_offset($key) $net]}]
}

proc drop {key net x y} {
    set target [expr {$::y_sign * ([line_y $key $net] - $::y_origin)}]
    stub $x $y $target $::line_via($key)
    lappend ::line_reach($key,$net) $x
}

# One tile, drawn in its own coordinates. The two rows of a strip share the middle lines, so the
# switches of the upper row are shifted along their units by the span of a unit's stubs and a gap,
# which keeps the stubs of the two rows apart.
set switch_shift [expr {1.2 + 2 * $half_width(select) + $device_gap + $half_width(share)}]
proc tile {row column} {
    global unit_pitch unit_side device_y island_y unit_bottom
    set nets [tile_nets $row $column]
    set ::y_origin $::row_origin($row)
    set ::y_sign $::row_sign($row)
    set middle m[expr {$row / 2}]
    set x0 [expr {$column * $::column_pitch}]
    for {set k 0} {$k < 4} {incr k} {
        set ux [expr {$x0 + $k * $unit_pitch}]
        place unit [expr {$ux + $unit_side / 2.0}] [expr {$unit_bottom + $unit_side / 2.0}]

        # select and EV switch share the unit's upper plate on one upper strap
        set select_x [expr {$ux + 1.4 + $row % 2 * $::switch_shift + $::half_width(select)}]
        set share_x [expr {$select_x + $::half_width(select) + $::device_gap + $::half_width(share)}]
        set share_pins [device share $share_x $device_y]
        set select_pins [device select $select_x $device_y [lindex $share_pins 0]]
        lassign $share_pins plate_x upper share_left lower share_gate_x share_gate
        if {$plate_x + 2.0 > $ux + $unit_side} {
            error "the switches of a unit overrun its upper plate"
        }
        stub $plate_x $upper $island_y via3
        stack $plate_x $island_y 1
        rect m6 [expr {$plate_x - 1.0}] [expr {$island_y - 1.0}] [expr {$plate_x + 1.0}] [expr {$unit_bottom + 1.5}]
        drop $middle [dict get $nets SHARE] $share_left $lower
        drop $middle [dict get $nets EV] $share_gate_x $share_gate
        lassign $select_pins - - select_left select_lower select_gate_x select_gate
        drop $row [dict get $nets PATH] $select_left $select_lower
        drop $middle [dict get $nets SEL$k] $select_gate_x $select_gate
    }
    set ::y_origin 0.0
    set ::y_sign 1
}

# Spines are Metal3 verticals left of the array that join a net's lines in the strips and blocks
# and carry its port label. From the array outwards: VSS, VREF, RSTQ, then the share nodes, path
# nodes and phase lines, each between VSS verticals so that it sees the same neighbours as the
# rest of its group. P90 and P270 take the slots of P0 and P180 further down.
set left_x [expr {-$unit_pitch - $tile_gap}]
set right_x $array_width
set spine_slots {VSS VREF RSTQ}
foreach net {XQN XQP XIN XIP} { lappend spine_slots vss $net }
foreach side {N P} {
    foreach path [lreverse $paths] { lappend spine_slots vss PN$path$side }
}
lappend spine_slots vss {P180 P270} vss {P0 P90} vss
set x [expr {$left_x - 2.0}]
set vss_x {}
foreach slot $spine_slots {
    if {$slot eq "vss"} {
        lappend vss_x $x
    } else {
        foreach net $slot { set spine_x($net) $x }
    }
    set x [expr {$x - $spine_pitch}]
}
lappend vss_x $spine_x(VSS)
set spine_left [expr {$x + $spine_pitch}]
set block_right [expr {$spine_left - 3.0}]
set edge_left [expr {$left_x - 1.0}]

for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        tile $row $column
    }
}

# Dummy units in a ring round the tiles, on the pitch of the real ones, with both plates on VSS.
# The lower plates of every unit and dummy are one Metal5 piece, carried to the VSS spine by a
# band beyond the top and bottom rows.
set dummy_bottom [expr {$units_y(0) - $unit_row_gap - $unit_side}]
set dummy_top [expr {$units_y(3) + $unit_side + $unit_row_gap}]
set ring_x [list $left_x]
for {set column 0} {$column < 4} {incr column} {
    for {set k 0} {$k < 4} {incr k} {
        lappend ring_x [expr {$column * $column_pitch + $k * $unit_pitch}]
    }
}
lappend ring_x $right_x

# a dummy unit, tied to the Metal5 below it, or above it for the top row
proc dummy {x y {up 0}} {
    set center [expr {$x + $::unit_side / 2.0}]
    place unit $center [expr {$y + $::unit_side / 2.0}]
    if {$up} {
        set edge [expr {$y + $::unit_side}]
        rect m6 [expr {$center - 1.0}] [expr {$edge - 1.5}] [expr {$center + 1.0}] [expr {$edge + 2.6}]
        via via5 $center [expr {$edge + 1.8}] 0.62
    } else {
        rect m6 [expr {$center - 1.0}] [expr {$y - 2.6}] [expr {$center + 1.0}] [expr {$y + 1.5}]
        via via5 $center [expr {$y - 1.8}] 0.62
    }
}

foreach y [list $dummy_bottom $dummy_top] up {0 1} {
    foreach x $ring_x {
        dummy $x $y $up
    }
    rect m5 $left_x $y [expr {$right_x + $unit_side}] [expr {$y + $unit_side}]
    set band [expr {$up ? $y + $unit_side : $y - 3.0}]
    rect m5 [expr {$spine_x(VSS) - 0.6}] $band [expr {$right_x + $unit_side + 0.6}] [expr {$band + 3.0}]
    set band_via [expr {$band + 1.5}]
    stack $spine_x(VSS) $band_via
    lappend spine_reach(VSS) $band_via
}
set ring_rows [list $dummy_bottom $units_y(0) $units_y(1) $units_y(2) $units_y(3) $dummy_top]
for {set row 0} {$row < 4} {incr row} {
    dummy $left_x $units_y($row)
    dummy $right_x $units_y($row)
    rect m5 $left_x $units_y($row) [expr {$right_x + $unit_side}] [expr {$units_y($row) + $unit_side}]
}
foreach y1 [lrange $ring_rows 0 end-1] y2 [lrange $ring_rows 1 end] {
    foreach x [list $left_x $right_x] {
        rect m5 [expr {$x - 0.6}] [expr {$y1 + $unit_side}] [expr {$x + $unit_side + 0.6}] $y2
    }
}

# substrate ties under each row's VSS line
set line_right [expr {$array_width - $tile_gap - 1.6}]
for {set row 0} {$row < 4} {incr row} {
    tie 0.2 [expr {$line_right - 0.2}] [line_y $row VSS]
}

# Blocks left of the spines: a coupling capacitor with its two window switches and three hold
# switches for each array input, and one block of CLEAR and hold switches for the share nodes. Their
# lines are Metal4, so they pass the strips' Metal2 lines that reach the same spines.
set inputs {AIP AIN AQP AQN}
set drains {IOP ION IQP IQN}
set window_cells {window window hold hold hold}
lassign [row_of $window_cells 0.0] window_offsets window_width
set window_width [expr {$window_width + 3.0}]
set share_cells {clear clear clear clear hold hold hold hold}
lassign [row_of $share_cells 0.0] share_offsets share_width
set share_width [expr {$share_width + 3.0}]
set island_x [expr {$block_right - $window_width}]
set coupling_x [expr {$island_x - 2.6 - $coupling_side / 2.0}]
set coupling_pitch [expr {$coupling_side + 1.2 + $coupling_gap}]

# The switches of the first and second input of a pair are swapped, so each phase line and path
# node takes each place once.
proc window_paths {index} {
    return [lindex {{0 180 P} {180 0 N} {90 270 P} {270 90 N}} $index]
}

for {set index 0} {$index < 4} {incr index} {
    lassign [window_paths $index] first second side
    set_lines w$index [list VSS PN$first$side PN$second$side shield P$first P$second RSTQ VREF] m4
}
set_lines s [list VSS XIP XIN XQP XQN shield CLEARI CLEARQ RSTQ VREF] m4

# block heights from their device row: the tallest switch above, lines and tie below
set share_top [expr {$finger_width(clear) / 2.0 + 1.0}]
set share_bottom [expr {-$device_y - $depth(s) - 1.0}]
set array_centre [expr {($dummy_bottom + $dummy_top + $unit_side) / 2.0}]
set share_y [expr {$array_centre - ($share_top + $share_bottom) / 2.0}]
set line_base(s) [expr {$share_y - $device_y}]
set line_sign(s) -1
set window_rise 6.0
set upper_centre [expr {$share_y + $share_top + 3.0 + $coupling_side / 2.0 + 0.6 + 2.0}]
set lower_centre [expr {$share_y + $share_bottom - 1.5 - $coupling_side / 2.0 - 0.6}]
set coupling_y [list [expr {$upper_centre + $coupling_pitch}] $upper_centre $lower_centre \
    [expr {$lower_centre - $coupling_pitch}]]
for {set index 0} {$index < 4} {incr index} {
    set line_base(w$index) [expr {[lindex $coupling_y $index] + $window_rise - $device_y}]
    set line_sign(w$index) -1
}

proc window_block {index} {
    global island_x coupling_x coupling_side window_offsets device_y
    lassign [window_paths $index] first second side
    set key w$index
    set centre [lindex $::coupling_y $index]
    set y [expr {$centre + $::window_rise}]
    place coupling $coupling_x $centre

    # Array input: TopMetal1 from the upper plate to an island beside the lower plate, then Metal4
    # along the lower straps of both window switches to the input's hold switch.
    set bar_y [expr {$y + [lindex [strap_y window] 1]}]
    stack $island_x $bar_y 1
    rect m6 [expr {$coupling_x + $coupling_side / 2.0 - 1.5}] [expr {$bar_y - 1.0}] \
        [expr {$island_x + 1.0}] [expr {$bar_y + 1.0}]
    set x [lmap offset $window_offsets {expr {$island_x + $offset}}]
    foreach path [list $first $second] position {0 1} {
        lassign [device window [lindex $x $position] $y] right upper left lower gate_x gate
        if {$position == 1} { via via3 $left $lower }
        drop $key PN$path$side $right $upper
        drop $key P$path $gate_x $gate
    }
    lassign [device hold [lindex $x 2] $y] right upper left lower gate_x gate
    vwire m3 $left $lower $bar_y
    via via3 $left $bar_y
    hwire m4 $island_x $left $bar_y
    drop $key VREF $right $upper
    drop $key RSTQ $gate_x $gate
    foreach path [list $first $second] position {3 4} {
        lassign [device hold [lindex $x $position] $y] right upper left lower gate_x gate
        drop $key PN$path$side $right $upper
        drop $key VREF $left $lower
        drop $key RSTQ $gate_x $gate
    }
    tie [expr {$island_x - 1.5}] [expr {$island_x + $::window_width - 0.2}] [line_y $key VSS] 1

    # Gm drain on the lower plate
    set plate_bottom [expr {$centre - $coupling_side / 2.0 - 0.6}]
    rect m5 [expr {$coupling_x - 2.0}] [expr {$plate_bottom - 2.0}] [expr {$coupling_x + 2.0}] [expr {$plate_bottom + 0.1}]
    port_label [lindex $::drains $index] m5 $coupling_x [expr {$plate_bottom - 1.0}]
}

for {set index 0} {$index < 4} {incr index} {
    window_block $index
}

# CLEAR switches and the share nodes' hold switches
set share_left [expr {$block_right - $share_width}]
foreach cell $share_cells offset $share_offsets net {XIP XIN XQP XQN XIP XIN XQP XQN} \
        gate_net {CLEARI CLEARI CLEARQ CLEARQ RSTQ RSTQ RSTQ RSTQ} {
    lassign [device $cell [expr {$share_left + $offset}] $share_y] right upper left lower gate_x gate
    drop s $net $left $lower
    drop s VREF $right $upper
    drop s $gate_net $gate_x $gate
}
tie [expr {$share_left - 1.5}] [expr {$share_left + $share_width - 0.2}] [line_y s VSS] 1

# Lines. Each runs from its spine, or its left end, to the last switch that needs it, and VSS and
# the shields meet every VSS vertical. A group's lines in a row or strip start together, and in a
# block they start and end together, so their lengths match.
proc group_of {net} {
    foreach {pattern group} {{^PN} PN {^X[IQ][PN]$} X {^P[0-9]+$} P} {
        if {[regexp $pattern $net]} { return $group }
    }
    return ""
}

set keys {0 1 2 3 m0 m1 w0 w1 w2 w3 s}
foreach key $keys {
    foreach net $lines($key) {
        if {[vss_net $net]} { continue }
        set xs $line_reach($key,$net)
        if {[info exists spine_x($net)]} { lappend xs $spine_x($net) }
        set ends($key,$net) [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
        set group [group_of $net]
        if {$group ne ""} { lappend members($key,$group) $net }
    }
    foreach group {PN X P} {
        if {![info exists members($key,$group)]} { continue }
        set all {}
        foreach net $members($key,$group) { lappend all {*}$ends($key,$net) }
        set low [tcl::mathfunc::min {*}$all]
        set high [tcl::mathfunc::max {*}$all]
        foreach net $members($key,$group) {
            if {[string is integer $key] || [string match m* $key]} {
                lset ends($key,$net) 0 $low
            } else {
                set ends($key,$net) [list $low $high]
            }
        }
    }
}

foreach key $keys {
    set layer $line_layer($key)
    set via_type $line_via($key)
    set block [expr {!([string is integer $key] || [string match m* $key])}]
    foreach net $lines($key) {
        set y [line_y $key $net]
        if {[vss_net $net]} {
            if {$block} {
                set left [expr {($key eq "s" ? $share_left : $island_x) - 1.5}]
                set right $spine_x(VSS)
            } else {
                set left [expr {[tcl::mathfunc::min {*}$vss_x] - 0.2}]
                set right $line_right
            }
            foreach x $vss_x {
                via $via_type $x $y
                lappend vss_reach($x) $y
            }
            hwire $layer $left $right $y
            continue
        }
        lassign $ends($key,$net) left right
        if {[info exists spine_x($net)]} {
            via $via_type $spine_x($net) $y
            lappend spine_reach($net) $y
        } else {
            if {!$block} {
                set left $edge_left
            }
            port_label $net $layer $left $y
        }
        hwire $layer $left $right $y
    }
}

# Spines, each as long as the lines it joins. The spines of a group all span the longest of it, so
# their loads match.
foreach net [array names spine_reach] {
    set span($net) [list [tcl::mathfunc::min {*}$spine_reach($net)] [tcl::mathfunc::max {*}$spine_reach($net)]]
}
set spine_groups [list {P0 P180} {P90 P270} {XIP XIN XQP XQN}]
lappend spine_groups [lmap net [array names spine_x] {if {[string match PN* $net]} {set net} continue}]
foreach group $spine_groups {
    set all {}
    foreach net $group { lappend all {*}$span($net) }
    foreach net $group {
        set span($net) [list [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
    }
}
foreach net [array names span] {
    lassign $span($net) bottom top
    vwire m3 $spine_x($net) $bottom $top
    if {![string match PN* $net]} {
        port_label $net m3 $spine_x($net) $bottom
    }
}
set vss_span {}
foreach x [array names vss_reach] { lappend vss_span {*}$vss_reach($x) }
lappend vss_span {*}$span(VSS)
foreach x $vss_x {
    vwire m3 $x [tcl::mathfunc::min {*}$vss_span] [tcl::mathfunc::max {*}$vss_span]
}

save tomquad_array
gds write tomquad_array.gds
quit -noprompt
