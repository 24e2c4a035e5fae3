source cells/wmf_ref/design.tcl
source cells/lib/layout.tcl

begin_cell wmf_trim

set trim [dict get $design trim]
set unit [dict get $trim unit]
set switch [dict get $trim switch]
set bits [dict get $trim bits]
set grid [dict get $design arrays trim_r rows]
set rows [llength $grid]
set cols [llength [lindex $grid 0]]

# CHAIN
# The units run from s along the top row from the left, back along the next row, and so on down to vss.
# Each row holds an odd number of units, so it ends on a bottom contact right above the first top
# contact of the row below.

set expected [lrepeat [dict get $trim fixed] F]
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
    lappend expected {*}[lrepeat [expr {1 << $bit}] T$bit]
}
if {$cols % 2 == 0} {error "trim_r: rows of $cols slots hold an even number of units"}
set chain {}
for {set r 0} {$r < $rows} {incr r} {
    set row [lindex $grid $r]
    if {[llength $row] != $cols} {error "trim_r: row $r has [llength $row] slots, not $cols"}
    if {[lindex $row 0] ne "D" || [lindex $row end] ne "D"} {error "trim_r: row $r lacks a dummy at an end"}
    if {"D" in [lrange $row 1 end-1]} {error "trim_r: row $r has a dummy between units"}
    for {set i 1} {$i < $cols - 1} {incr i} {
        lappend chain [list $r [expr {$r % 2 ? $cols - 1 - $i : $i}] [expr {$i - 1}]]
    }
}
set slots [lmap place $chain {lindex $grid [lindex $place 0] [lindex $place 1]}]
if {$slots ne $expected} {error "trim_r: the chain does not run through the fixed units and then the segments from T[expr {$bits - 1}] down"}

# Segment starts along the chain
set start [dict get $trim fixed]
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
    set segment_start($bit) $start
    incr start [expr {1 << $bit}]
}

# SWITCHES
# Upright, NSW0 at the left, each one's drain joined to the next one's source. Their ring shares
# its right side with the array's ring.

set names {}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend names NSW$bit $switch
}
set switch_right [expr {0.77 + [row_width 0.35 {*}[lrepeat $bits $switch]]}]
set array_ring_left [expr {$switch_right + 0.3}]

# ARRAY
# Units 0.48 um apart across and 0.52 um along, the spacings of the generator's own arrays, and
# the same 0.48 um from the tap ring.

lassign [outline_of $unit 0] unit_left unit_bottom unit_right unit_top
set pitch_x [expr {$unit_right - $unit_left + 0.48}]
set pitch_y [expr {$unit_top - $unit_bottom + 0.52}]
set array_x0 [expr {$array_ring_left + 0.95 - $unit_left}]
for {set r 0} {$r < $rows} {incr r} {
    set row_y($r) [expr {0.95 - $unit_bottom + ($rows - 1 - $r) * $pitch_y}]
}
set array_right [expr {$array_x0 + ($cols - 1) * $pitch_x + $unit_right + 0.95}]
set array_top [expr {$row_y(0) + $unit_top + 0.95}]
ring p $array_ring_left 0 $array_right $array_top

# Units, named as in the schematic
set counts {}
set dummy 0
foreach place $chain {
    lassign $place r c
    set group [lindex $grid $r $c]
    set index [expr {[dict exists $counts $group] ? [dict get $counts $group] : 0}]
    dict incr counts $group
    set name [expr {$group eq "F" ? "RF_$index" : "R${group}_$index"}]
    place $name $unit 0 [expr {$array_x0 + $c * $pitch_x}] $row_y($r)
    lappend units $name
}

# Dummies, both ends on the ring
for {set r 0} {$r < $rows} {incr r} {
    foreach c [list 0 [expr {$cols - 1}]] {
        set name RD_$dummy
        incr dummy
        place $name $unit 0 [expr {$array_x0 + $c * $pitch_x}] $row_y($r)
        set ring_x [expr {$c == 0 ? $array_ring_left + 0.235 : $array_right - 0.235}]
        foreach end {bottom top} {
            lassign [terminal $name $end] x1 y1 x2 y2
            rect metal1 [expr {min($x1, $ring_x)}] $y1 [expr {max($x2, $ring_x)}] $y2
        }
    }
}

# LINKS
# Within a row a bar joins the two contacts at the shared end, between rows a strip runs down from
# one contact to the other. Each node keeps the range where a via may land on it.

set last [expr {[llength $chain] - 1}]
for {set k 0} {$k < $last} {incr k} {
    lassign [lindex $chain $k] r c position
    lassign [lindex $chain $k+1] next_r
    set exit [expr {$position % 2 ? "top" : "bottom"}]
    set first [lindex $units $k]
    set second [lindex $units $k+1]
    if {$next_r == $r} {
        lassign [terminal $first $exit] ax1 y1 ax2 y2
        lassign [terminal $second $exit] bx1 - bx2 -
        rect metal1 [expr {min($ax1, $bx1)}] $y1 [expr {max($ax2, $bx2)}] $y2
        set node($k) [list [mid [mid $ax1 $ax2] [mid $bx1 $bx2]] [expr {$y1 + 0.16}] [expr {$y2 - 0.16}]]
    } else {
        lassign [terminal $first bottom] x1 - x2 y2
        lassign [terminal $second top] - y1 - -
        rect metal1 $x1 $y1 $x2 $y2
        set node($k) [list [mid $x1 $x2] [expr {$y1 + 0.16}] [expr {$y2 - 0.16}]]
    }
}

# Chain end on the ring
lassign [lindex $chain $last] - - position
if {$position % 2} {error "trim_r: the chain ends on a top contact"}
lassign [terminal [lindex $units $last] bottom] x1 - x2 y2
rect metal1 $x1 0.235 $x2 $y2

# TAP LANES
# One metal2 lane from the top node of each segment to the switch strips, each at its own height.

set lanes {}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend lanes [list $bit {*}$node([expr {$segment_start($bit) - 1}])]
}
set height -1e9
foreach lane [lsort -real -index 3 $lanes] {
    lassign $lane bit x low high
    set height [expr {max($low, $height + 0.58)}]
    if {$height > $high + 1e-6} {error "no room for the tap lane of segment $bit"}
    set lane_y($bit) [expr {round($height * 200.0) / 200.0}]
    set lane_x($bit) $x
}
set lane_low [tcl::mathfunc::min {*}[lmap bit [array names lane_y] {set lane_y($bit)}]]
set lane_high [tcl::mathfunc::max {*}[lmap bit [array names lane_y] {set lane_y($bit)}]]

# Switches centred on the lanes
set cell [device_cell $switch]
lassign [dict get $cells $cell left] - strip_low - strip_high
lassign [dict get $cells $cell outline] - outline_low - -
set switch_y [expr {round(([mid $lane_low $lane_high] - [mid $strip_low $strip_high] + $outline_low) * 200.0) / 200.0}]
upright_row 0.77 $switch_y 0.35 {*}$names

# Drain to the next source, the first source to the ring
set switch_bottom [expr {$switch_y - 0.77}]
set switch_top [expr {[row_top {*}$names] + 0.77}]
if {$switch_bottom < 0 || $switch_top > $array_top} {error "switches overrun the array's height"}
ring p 0 $switch_bottom [expr {$array_ring_left + 0.47}] $switch_top
for {set bit 0} {$bit < $bits - 1} {incr bit} {
    lassign [terminal NSW$bit D] x1 y1
    lassign [terminal NSW[expr {$bit + 1}] S] - - x2 y2
    rect metal1 $x1 $y1 $x2 $y2
}
jog NSW0 S [expr {$switch_bottom + 0.235}]

# Lanes onto the strip nearest the array
for {set bit 0} {$bit < $bits} {incr bit} {
    if {$bit < $bits - 1} {
        set strip [terminal NSW[expr {$bit + 1}] S]
    } else {
        set strip [terminal NSW$bit D]
    }
    lassign $strip x1 y1 x2 y2
    set y $lane_y($bit)
    if {$y < $y1 + 0.16 - 1e-6 || $y > $y2 - 0.16 + 1e-6} {error "the lane of segment $bit misses its switch strip"}
    set x [mid $x1 $x2]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$lane_x($bit) + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
    via1 $lane_x($bit) $y
}

# PORTS

lassign [terminal [lindex $units 0] top] x1 y1 x2 y2
pin s metal1 [mid $x1 $x2] [mid $y1 $y2] 1
pin vss metal1 [mid $array_ring_left $array_right] 0.235 2

# Gate contacts grown to metal1's minimum area, within the height that row_top allows for
set index 3
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
    lassign [terminal NSW$bit G] x1 y1 x2 y2
    rect metal1 $x1 $y1 $x2 [expr {$y1 + 0.32}]
    pin trim$bit metal1 [mid $x1 $x2] [expr {$y1 + 0.16}] $index
    incr index
}

finish_cell
