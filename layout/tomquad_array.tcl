# tomquad_array layout, run from build/layout by `make layout`

set ::env(PDK) ihp-sg13g2
source $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
drc off

# sizes (um)
set unit_side 22.36
set unit_gap 1.6
set coupling_side 51.6
set gate_length 0.13
# switches: total width (um) and fingers
set switch_sizes {
    sel   {20 4}
    park  {8 2}
    bank  {30 6}
    ev    {20 4}
    rst   {40 8}
    phase {20 4}
    hold  {2 1}
}
# finger pitch of the kit's generator at l = 0.13, which the straps below follow
set finger_pitch 0.51
set device_gap 2.4
set wire 0.3
set line_pitch 1.0
set control_pitch 1.5
set spine_pitch 1.0
set spaced_gap 1.0
set phase_gap 2.0
set strip_gap 2.0
set unit_row_gap 4.2
set tile_gap 2.5
set coupling_pitch 60.0
set hold_pitch 7.0

# bank placement: path index by row and column, each 2 x 2 quadrant holds every path
set paths {0 90 180 270}
set latin {
    {0 1 2 3}
    {2 3 0 1}
    {1 0 3 2}
    {3 2 1 0}
}
# side and bank of each row, so the two banks of a side sit on a diagonal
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
    set top_gate [expr {$name eq "hold"}]
    cellname create $name
    load $name
    box values 0 0 0 0
    sg13g2::sg13_lv_nmos_draw [dict merge [sg13g2::sg13_lv_nmos_defaults] [list \
        w $finger l $gate_length nf $fingers guard 0 conn_gates 1 gate_ring 0 viasrc 0 viadrn 0 \
        topc $top_gate botc [expr {!$top_gate}]]]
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

# Straps sit over the source and drain strips of a device: drains (even strips) on the upper strap,
# sources (odd strips) on the lower one. The upper strap leaves to the right, the lower one to the
# left, so a vertical stub from one never crosses the other. The strips are left in Metal1 alone
# and picked up by one via stack each, which cuts the drain to source metal coupling by about a
# half (it loads the bank top nodes and array inputs).
# Fixed strap heights need fingers of 3 um or more. The hold switches have their gate contact on
# top, because their lines are above them.
proc strap_y {cell} {
    if {$cell eq "hold"} { return {0.35 -0.45} }
    return {1.0 -0.8}
}

proc gate_y {cell} {
    set offset [expr {$::finger_width($cell) / 2.0 + 0.125}]
    if {$cell eq "hold"} { return $offset }
    return [expr {-$offset}]
}

proc strip_x {cell index} {
    return [expr {($index - $::finger_count($cell) / 2.0) * $::finger_pitch}]
}

# Draws a device at (x, y) with both straps and returns the stub points:
# drain strap end on the right, source strap end on the left, gate via.
proc device {cell x y {drain_end ""}} {
    place $cell $x $y
    lassign [strap_y $cell] upper lower
    set right [expr {$x + $::half_width($cell) + 0.6}]
    set left [expr {$x - $::half_width($cell) - 0.6}]
    if {$drain_end ne ""} { set right $drain_end }
    set first_drain [expr {$x + [strip_x $cell 0]}]
    set first_source [expr {$x + [strip_x $cell 1]}]
    set last_strip [expr {$x + [strip_x $cell $::finger_count($cell)]}]
    for {set index 0} {$index <= $::finger_count($cell)} {incr index} {
        set strip [expr {$x + [strip_x $cell $index]}]
        set strap [expr {$y + ($index % 2 == 0 ? $upper : $lower)}]
        via via1 $strip $strap
        rect m2 [expr {$strip - 0.1}] [expr {$strap - 0.4}] [expr {$strip + 0.1}] [expr {$strap + 0.4}]
        via via2 $strip $strap
    }
    hwire m3 $first_drain $right [expr {$y + $upper}]
    hwire m3 $left [expr {max($first_source, $last_strip - ($::finger_count($cell) % 2 ? 0 : $::finger_pitch))}] [expr {$y + $lower}]
    set gate [expr {$y + [gate_y $cell]}]
    via via2 $x $gate
    return [list $right [expr {$y + $upper}] $left [expr {$y + $lower}] $x $gate]
}

# stub from a strap end or gate down or up to a line, with its via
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

# tile geometry, from the tile origin on the line next to its switches
set unit_pitch [expr {$unit_side + $unit_gap}]
set device_y 4.4
set island_y [expr {$device_y + 5.0}]
set top_tab_bottom [expr {$device_y + 7.0}]
set top_via_y [expr {$device_y + 7.8}]
set unit_bottom [expr {$device_y + 9.6}]
set unit_top [expr {$unit_bottom + $unit_side}]
set column_pitch [expr {4 * $unit_pitch + $tile_gap}]
set array_width [expr {4 * $column_pitch}]

# nets of one tile
proc tile_nets {row column} {
    set path [lindex $::paths [lindex $::latin $row $column]]
    set side [lindex $::row_side $row]
    set bank [lindex $::row_bank $row]
    set other [expr {$bank eq "A" ? "B" : "A"}]
    set pair [expr {$path == 0 || $path == 180 ? "I" : "Q"}]
    set first [expr {$bank eq "A" ? 0 : 4}]
    set nets [dict create VSS VSS VREF VREF PHASE P$path BANK BANK${path}_$bank \
        PARK BANK${path}_$other EV EV$pair$bank RST RST$pair$bank IN A$pair$side]
    for {set k 0} {$k < 4} {incr k} {
        dict set nets SEL$k SEL${path}_[expr {$first + $k}]
    }
    # P0.P and P180.N share onto XIP, likewise round the other paths
    set cross [expr {$path == 180 || $path == 270}]
    set share_side [expr {($side eq "P") != $cross ? "P" : "N"}]
    dict set nets SHARE X$pair$share_side
    return $nets
}

# Each row of tiles has its own lines beside its switches, one a net, running from the spines left
# of the array to the last tile that needs them. Rows 0 and 1 face each other across one strip,
# rows 2 and 3 across another, so no line passes a row of units. The two rows of a strip meet the
# same EV, RST and share nodes in every column, so those lines sit in the middle of the strip and
# serve both rows.
set shields {shield0 shield1 shield2 shield3 shield4}
set spaced_nets {P0 P90 P180 P270 AIP AIN AQP AQN XIP XIN XQP XQN}
set groups [dict create P {P0 P90 P180 P270} A {AIP AIN AQP AQN} X {XIP XIN XQP XQN}]

proc rotate {items count} {
    set count [expr {$count % [llength $items]}]
    return [concat [lrange $items $count end] [lrange $items 0 [expr {$count - 1}]]]
}

proc shared {net} {
    return [regexp {^(EV[IQ][AB]|RST[IQ][AB]|X[IQ][PN]|VREF)$} $net]
}

# Line order of a row, from the switches out. The phase lines and array inputs take every place in
# their group once over the rows, so their loads match. The bank lines come before the select
# lines, because a bank line reaches up to four park gates in a tile and a select line one gate.
proc line_order {row} {
    set inputs [expr {$row == 0 || $row == 3 ? {AIP AQP} : {AIN AQN}}]
    if {$row >= 2} { set inputs [lreverse $inputs] }
    set order [list VSS BP {*}$inputs]
    foreach shield [lrange $::shields 0 end-1] net [rotate [dict get $::groups P] $row] {
        lappend order $shield $net
    }
    lappend order [lindex $::shields end]
    set first [expr {[lindex $::row_bank $row] eq "A" ? 0 : 4}]
    foreach path $::paths {
        lappend order BANK${path}_A BANK${path}_B
    }
    foreach path $::paths {
        for {set k $first} {$k < $first + 4} {incr k} { lappend order SEL${path}_$k }
    }
    return $order
}

# middle lines of a strip, from the lower row out
proc middle_order {strip} {
    set bank [expr {$strip == 0 ? "A" : "B"}]
    return [list EVI$bank RSTI$bank VREF {*}[rotate [dict get $::groups X] [expr {2 * $strip}]] EVQ$bank RSTQ$bank]
}

# extra gap each side of a spaced line
proc gap_of {net} {
    if {[string match {P[0-9]*} $net]} { return $::phase_gap }
    return $::spaced_gap
}

proc spread {nets pitch} {
    set offset 0.0
    set positions {}
    foreach net $nets {
        set spaced [expr {$net in $::spaced_nets}]
        set gap [gap_of $net]
        if {$spaced && $offset > 0} { set offset [expr {$offset + $gap}] }
        dict set positions $net $offset
        set step [expr {[regexp {^(SEL|BANK|EV|RST[IQ])} $net] ? $::control_pitch : $pitch}]
        set offset [expr {$offset + $step}]
        if {$spaced} { set offset [expr {$offset + $gap}] }
    }
    return $positions
}

for {set row 0} {$row < 4} {incr row} {
    set used {VSS BP}
    for {set column 0} {$column < 4} {incr column} {
        lappend used {*}[dict values [tile_nets $row $column]]
    }
    set row_lines($row) {}
    foreach net [line_order $row] {
        if {$net in $used || $net in $shields} { lappend row_lines($row) $net }
    }
    set line_offset($row) [spread $row_lines($row) $line_pitch]
    set strip_depth($row) [tcl::mathfunc::max {*}[dict values $line_offset($row)]]
}
foreach strip {0 1} {
    set row_lines(m$strip) [middle_order $strip]
    set line_offset(m$strip) [spread $row_lines(m$strip) $line_pitch]
    set strip_depth(m$strip) [tcl::mathfunc::max {*}[dict values $line_offset(m$strip)]]
}

# Row origins sit on the line next to the switches. Rows 0 and 2 are upside down, their lines
# above them. Middle lines count up from the lower row's last line.
set row_sign(0) -1
set row_sign(1) 1
set row_sign(2) -1
set row_sign(3) 1
set row_origin(0) 0.0
foreach strip {0 1} {
    set lower [expr {2 * $strip}]
    set upper [expr {$lower + 1}]
    if {$strip == 1} {
        set row_origin(2) [expr {$row_origin(1) + 2 * $unit_top + $unit_row_gap}]
    }
    set middle_base($strip) [expr {$row_origin($lower) + $strip_depth($lower) + 2 * $strip_gap}]
    set row_origin($upper) [expr {$middle_base($strip) + $strip_depth(m$strip) + 2 * $strip_gap + $strip_depth($upper)}]
}
for {set row 0} {$row < 4} {incr row} {
    set units_y($row) [expr {$row_sign($row) > 0 ? $row_origin($row) + $unit_bottom : $row_origin($row) - $unit_top}]
}

# key of the lines that serve a row: the row, or the middle of its strip
proc line_key {row net} {
    if {[shared $net]} { return m[expr {$row / 2}] }
    return $row
}

proc line_y {net {key ""}} {
    if {$key eq ""} {
        foreach key {0 1 2 3 m0 m1} {
            if {[dict exists $::line_offset($key) $net]} { break }
        }
    }
    set offset [dict get $::line_offset($key) $net]
    if {[string match m* $key]} {
        return [expr {$::middle_base([string index $key 1]) + $offset}]
    }
    return [expr {$::row_origin($key) - $::row_sign($key) * $offset}]
}

# Spines are Metal3 verticals left of the array that join the lines of a net in different rows
# and carry its port label. Slots count outwards from the array, control lines first, because they
# have the most lines to shorten. A select line of bank A and one of bank B share a slot, because
# rows 0 and 1 serve bank A and rows 2 and 3 bank B. The phase and input spines sit between VSS
# verticals at their own pitch, so each sees the same neighbours.
set input_shields {shield5 shield6}
set spine_slots {}
foreach path $paths {
    lappend spine_slots BANK${path}_A BANK${path}_B
    for {set k 0} {$k < 4} {incr k} {
        lappend spine_slots [list SEL${path}_$k SEL${path}_[expr {$k + 4}]]
    }
}
lappend spine_slots shield0 P0 shield1 P90 shield2 P180 shield3 P270 shield4 XIP XIN XQP XQN
lappend spine_slots shield5 AIP AIN AQP AQN shield6 VREF VSS RSTQ
set spine_x_next [expr {-$unit_pitch - $tile_gap - 2.0}]
foreach slot $spine_slots {
    set spaced [expr {[lindex $slot 0] in [concat $spaced_nets $input_shields]}]
    if {$spaced} { set spine_x_next [expr {$spine_x_next - $spaced_gap}] }
    foreach net $slot { set spine_x($net) $spine_x_next }
    set spine_x_next [expr {$spine_x_next - $spine_pitch}]
    if {$spaced} { set spine_x_next [expr {$spine_x_next - $spaced_gap}] }
}
set spine_left [expr {$spine_x_next + $spine_pitch}]

# Lines of a group all start at the group's outermost spine. EV and RST lines serve one strip each
# and need no spine, so they start at the array's edge.
foreach net [array names spine_x] {
    set line_left($net) $spine_x($net)
}
foreach net {EVIA EVIB EVQA EVQB RSTIA RSTIB RSTQA RSTQB} {
    set line_left($net) [expr {-$unit_pitch - $tile_gap - 1.0}]
}
dict for {name members} $groups {
    set left [tcl::mathfunc::min {*}[lmap net $members {set spine_x($net)}]]
    foreach net $members { set line_left($net) $left }
}
set vss_verticals [concat VSS $shields $input_shields]

# via on a line and the reach it needs
proc line_via {net x {key ""}} {
    if {$key eq ""} {
        foreach key {0 1 2 3 m0 m1} {
            if {[dict exists $::line_offset($key) $net]} { break }
        }
    }
    lappend ::line_reach($key,$net) $x
    via via2 $x [line_y $net $key]
}

proc spine_reach {net y} {
    lappend ::spine_reach($net) $y
}

# stub from a switch pin to its line in the strip
proc drop {local x y} {
    upvar line_at line_at nets nets row row bp_reach bp_reach
    stub $x $y $line_at($local)
    if {$local eq "BP"} {
        lappend bp_reach $x
    } else {
        set net [dict get $nets $local]
        lappend ::line_reach([line_key $row $net],$net) $x
    }
}

# one bank tile, drawn in its own coordinates
proc tile {row column} {
    global unit_pitch unit_side device_y island_y top_tab_bottom top_via_y unit_bottom
    set nets [tile_nets $row $column]
    set ::y_origin $::row_origin($row)
    set ::y_sign $::row_sign($row)
    set x0 [expr {$column * $::column_pitch}]
    set y $device_y
    dict for {local net} $nets {
        set line_at($local) [expr {$::y_sign * ([line_y $net [line_key $row $net]] - $::y_origin)}]
    }
    set line_at(BP) [expr {$::y_sign * ([line_y BP $row] - $::y_origin)}]
    set bp_reach {}

    # units, their lower plates joined
    for {set k 0} {$k < 4} {incr k} {
        set ux [expr {$x0 + $k * $unit_pitch}]
        place unit [expr {$ux + $unit_side / 2.0}] [expr {$unit_bottom + $unit_side / 2.0}]
        if {$k < 3} {
            rect m5 [expr {$ux + $unit_side}] $unit_bottom [expr {$ux + $unit_pitch}] [expr {$unit_bottom + $unit_side}]
        }
    }

    # switches, one slot under each unit
    set extra {bank phase ev rst}
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$x0 + $k * $unit_pitch + 1.4}]
        set sel_x [expr {$x + $::half_width(sel)}]
        set park_x [expr {$sel_x + $::half_width(sel) + $::device_gap + $::half_width(park)}]
        set extra_cell [lindex $extra $k]
        set extra_x [expr {$park_x + $::half_width(park) + $::device_gap + $::half_width($extra_cell)}]

        # select and park share the unit's plate on one upper strap
        set park_pins [device park $park_x $y]
        set sel_pins [device sel $sel_x $y [lindex $park_pins 0]]
        lassign $park_pins plate_x upper park_left lower park_gate_x park_gate
        stub $plate_x $upper $island_y via3
        stack $plate_x $island_y 1
        rect m6 [expr {$plate_x - 1.0}] [expr {$island_y - 1.0}] [expr {$plate_x + 1.0}] [expr {$unit_bottom + 1.5}]
        drop VSS $park_left $lower
        drop PARK $park_gate_x $park_gate
        lassign $sel_pins - - sel_left sel_lower sel_gate_x sel_gate
        drop BP $sel_left $sel_lower
        drop SEL$k $sel_gate_x $sel_gate

        set pins [device $extra_cell $extra_x $y]
        lassign $pins right upper left lower gate_x gate
        drop [string toupper $extra_cell] $gate_x $gate
        switch $extra_cell {
            bank  { set down IN }
            ev    { set down SHARE }
            rst   { set down VREF }
            phase { set down VSS }
        }
        drop $down $left $lower
        if {$extra_cell eq "phase"} {
            drop BP $right $upper
        } else {
            vwire m3 $right $upper $top_via_y
            stack $right $top_via_y
            rect m5 [expr {$right - 0.8}] $top_tab_bottom [expr {$right + 0.8}] $unit_bottom
        }
    }

    # the bank's own BP line
    hwire m2 [tcl::mathfunc::min {*}$bp_reach] [tcl::mathfunc::max {*}$bp_reach] $line_at(BP)
    set ::y_origin 0.0
    set ::y_sign 1
}

for {set row 0} {$row < 4} {incr row} {
    for {set column 0} {$column < 4} {incr column} {
        tile $row $column
    }
}

# Dummy units in a ring round the banks, on the pitch of the real ones, with both plates on VSS.
# Their Metal5 is one piece, carried out to the VSS spine by a band beyond the top and bottom rows.
set dummy_bottom [expr {$units_y(0) - $unit_row_gap - $unit_side}]
set dummy_top [expr {$units_y(3) + $unit_side + $unit_row_gap}]
set dummy_bottom_band [expr {$dummy_bottom - 1.5}]
set dummy_top_band [expr {$dummy_top + $unit_side + 1.5}]
set left_x [expr {-$unit_pitch - $tile_gap}]
set right_x $array_width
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
    foreach x [lrange $ring_x 0 end-1] next [lrange $ring_x 1 end] {
        rect m5 [expr {$x + $unit_side}] $y $next [expr {$y + $unit_side}]
    }
    set band [expr {$up ? $y + $unit_side : $y - 3.0}]
    rect m5 [expr {$spine_x(VSS) - 0.6}] $band [expr {$right_x + $unit_side + 0.6}] [expr {$band + 3.0}]
}
set ring_rows [list $dummy_bottom $units_y(0) $units_y(1) $units_y(2) $units_y(3) $dummy_top]
foreach y [lrange $ring_rows 1 end-1] {
    dummy $left_x $y
    dummy $right_x $y
}
foreach y1 [lrange $ring_rows 0 end-1] y2 [lrange $ring_rows 1 end] {
    foreach x [list $left_x $right_x] {
        rect m5 [expr {$x - 0.6}] [expr {$y1 + $unit_side}] [expr {$x + $unit_side + 0.6}] $y2
    }
}
foreach y [list $dummy_bottom_band $dummy_top_band] {
    set x $spine_x(VSS)
    via via3 $x $y
    rect m4 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    via via4 $x $y
    spine_reach VSS $y
}

# substrate ties under each row's VSS line
for {set row 0} {$row < 4} {incr row} {
    set y [line_y VSS $row]
    set tie_left 0.2
    set tie_right [expr {$array_width - $tile_gap - 1.8}]
    rect psd $tie_left [expr {$y - 0.3}] $tie_right [expr {$y + 0.3}]
    rect psc [expr {$tie_left + 0.2}] [expr {$y - 0.08}] [expr {$tie_right - 0.2}] [expr {$y + 0.08}]
    hwire m1 [expr {$tie_left + 0.2}] [expr {$tie_right - 0.2}] $y
    for {set x [expr {$tie_left + 1.0}]} {$x < $tie_right - 1.0} {set x [expr {$x + 4.0}]} {
        via via1 $x $y
    }
}

# Coupling capacitors in a column left of the spines, hold switches above them. Each reaches its
# spines on Metal4, which nothing else uses out there.
set inputs {AIP AIN AQP AQN}
set outputs {XIP XIN XQP XQN}
set drains {IOP ION IQP IQN}
set center [expr {$spine_left - 4.0 - $coupling_side / 2.0 - 0.6}]
set coupling_y [expr {$dummy_bottom_band - 3.0 + $coupling_side / 2.0 + 0.6}]
set hold_y [expr {$coupling_y + 4 * $coupling_pitch}]

proc spine_stub {net x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    via via3 $x $y
    hwire m4 $x $::spine_x($net) $y
    via via3 $::spine_x($net) $y
    spine_reach $net $y
}

set hold_index 0
foreach node [concat $inputs $outputs] {
    set hold_x $center
    set y [expr {$hold_y + $hold_index * $hold_pitch}]
    incr hold_index
    set pins [device hold $hold_x $y]
    lassign $pins right upper left lower gate_x gate
    rect m2 [expr {$gate_x - 0.255}] [expr {$gate - 0.1}] [expr {$gate_x + 0.255}] [expr {$gate + 0.5}]
    spine_stub $node $right $upper
    spine_stub VREF $left $lower
    vwire m3 $gate_x $gate [expr {$gate + 1.2}]
    spine_stub RSTQ $gate_x [expr {$gate + 1.2}]

    # substrate tie beside the switch
    set tie_x [expr {$hold_x - 3.5}]
    rect psd [expr {$tie_x - 1.0}] [expr {$y - 0.3}] [expr {$tie_x + 1.0}] [expr {$y + 0.3}]
    rect psc [expr {$tie_x - 0.8}] [expr {$y - 0.08}] [expr {$tie_x + 0.8}] [expr {$y + 0.08}]
    hwire m1 [expr {$tie_x - 0.8}] [expr {$tie_x + 0.8}] $y
    via via1 $tie_x $y
    rect m2 [expr {$tie_x - 0.2}] [expr {$y - 0.2}] [expr {$tie_x + 0.2}] [expr {$y + 0.2}]
    via via2 $tie_x $y
    vwire m3 $tie_x $y [expr {$y - 1.5}]
    spine_stub VSS $tie_x [expr {$y - 1.5}]
}

for {set column 0} {$column < 4} {incr column} {
    set y [expr {$coupling_y + $column * $coupling_pitch}]

    # coupling capacitor: TopMetal1 to the array input, Metal5 plate to the Gm drain
    place coupling $center $y
    set plate_top [expr {$y + $coupling_side / 2.0}]
    set island [expr {$plate_top + 2.6}]
    stack $center $island 1
    rect m6 [expr {$center - 1.0}] [expr {$island + 1.0}] [expr {$center + 1.0}] [expr {$plate_top - 1.5}]
    spine_stub [lindex $inputs $column] $center $island
    set coupling_bottom [expr {$y - $coupling_side / 2.0 - 0.6}]
    rect m5 [expr {$center - 2.0}] [expr {$coupling_bottom - 2.0}] [expr {$center + 2.0}] [expr {$coupling_bottom + 0.1}]
    port_label [lindex $drains $column] m5 $center [expr {$coupling_bottom - 1.0}]
}

# The phase lines run between VSS shields, so each sees the same neighbours. The shields join
# the VSS line at the left end of the lines.
set shield_x 0.2

# Lines of each strip run from their spine to the last tile that needs them. VSS and the shields
# run the full width and meet every VSS vertical.
foreach key {0 1 2 3 m0 m1} {
    foreach net $row_lines($key) {
        if {$net eq "BP"} { continue }
        set y [line_y $net $key]
        if {$net eq "VSS" || [string match sh* $net]} {
            set left [expr {$spine_x(VSS) - $shield_x}]
            set right [expr {$array_width - $tile_gap - 1.6}]
            foreach vertical $vss_verticals {
                via via2 $spine_x($vertical) $y
                spine_reach $vertical $y
            }
        } else {
            set left $line_left($net)
            set right [tcl::mathfunc::max {*}$line_reach($key,$net)]
            if {[info exists spine_x($net)]} {
                line_via $net $spine_x($net) $key
                spine_reach $net $y
            } else {
                port_label $net m2 $left $y
            }
        }
        hwire m2 $left $right $y
    }
}

# Spines, each as long as the lines it joins. The phase spines, and likewise those of the array
# inputs and share nodes, all span the longest of their group, so their loads match.
foreach net [array names spine_reach] {
    set span($net) [list [tcl::mathfunc::min {*}$spine_reach($net)] [tcl::mathfunc::max {*}$spine_reach($net)]]
}
foreach group [list {P0 P90 P180 P270} $inputs $outputs] {
    set ends {}
    foreach net $group { lappend ends {*}$span($net) }
    foreach net $group {
        set span($net) [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    }
}
foreach net [array names span] {
    lassign $span($net) bottom top
    vwire m3 $spine_x($net) $bottom $top
    if {$net ni [concat $inputs $vss_verticals] || $net eq "VSS"} {
        port_label $net m3 $spine_x($net) $bottom
    }
}

save tomquad_array
gds write tomquad_array.gds
quit -noprompt
