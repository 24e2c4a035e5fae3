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
# The first and last rows are dummies, and so are both ends of every row. The units run from s along the
# first inner row from the left, back along the next row, and so on down to vss. Spare dummies may follow
# the last unit in its row. Each full row holds an odd number of units, so it ends on a bottom contact
# right above the first top contact of the row below.

set expected [lrepeat [dict get $trim fixed] F]
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
    lappend expected {*}[lrepeat [expr {1 << $bit}] T$bit]
}
if {$rows < 3} {error "trim_r: $rows rows leave no row between the dummy rows"}
if {$cols % 2 == 0} {error "trim_r: rows of $cols slots hold an even number of units"}
foreach r [list 0 [expr {$rows - 1}]] {
    if {[lsort -unique [lindex $grid $r]] ne "D"} {error "trim_r: row $r lacks the dummies at the column ends"}
}
set chain {}
set spare {}
for {set r 1} {$r < $rows - 1} {incr r} {
    set row [lindex $grid $r]
    if {[llength $row] != $cols} {error "trim_r: row $r has [llength $row] slots, not $cols"}
    if {[lindex $row 0] ne "D" || [lindex $row end] ne "D"} {error "trim_r: row $r lacks a dummy at an end"}
    if {[llength $spare] > 0} {error "trim_r: row $r follows the spare dummies that end the chain"}
    set position 0
    for {set i 1} {$i < $cols - 1} {incr i} {
        set c [expr {$r % 2 ? $i : $cols - 1 - $i}]
        if {[lindex $row $c] eq "D"} {
            lappend spare [list $r $c]
            continue
        }
        if {[llength $spare] > 0} {error "trim_r: row $r has a dummy between units"}
        lappend chain [list $r $c $position]
        incr position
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
# Upright at the bottom left, NSW0 at the left, each one's drain joined to the next one's source. Their
# ring runs the array's height and shares its right side with the array's ring.

set names {}
for {set bit 0} {$bit < $bits} {incr bit} {
    lappend names NSW$bit $switch
}
set switch_right [expr {0.77 + [row_width 0.35 {*}[lrepeat $bits $switch]]}]
set array_ring_left [expr {$switch_right + 0.3}]
upright_row 0.77 0.77 0.35 {*}$names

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
if {[row_top {*}$names] + 0.77 > $array_top} {error "switches overrun the array's height"}
ring p $array_ring_left 0 $array_right $array_top
ring p 0 0 [expr {$array_ring_left + 0.47}] $array_top
for {set bit 0} {$bit < $bits - 1} {incr bit} {
    lassign [terminal NSW$bit D] x1 y1
    lassign [terminal NSW[expr {$bit + 1}] S] - - x2 y2
    rect metal1 $x1 $y1 $x2 $y2
}
jog NSW0 S 0.235

# Units, named as in the schematic
set counts {}
set units {}
foreach place $chain {
    lassign $place r c
    set group [lindex $grid $r $c]
    set index [expr {[dict exists $counts $group] ? [dict get $counts $group] : 0}]
    dict incr counts $group
    set name [expr {$group eq "F" ? "RF_$index" : "R${group}_$index"}]
    place $name $unit 0 [expr {$array_x0 + $c * $pitch_x}] $row_y($r)
    lappend units $name
}

# DUMMIES
# Both ends of every dummy on the ring: a bar along each contact row of a dummy row, and in the other
# rows a bar from the dummies at each end to the ring's side.

set dummy 0
set ring_left [expr {$array_ring_left + 0.235}]
set ring_right [expr {$array_right - 0.235}]
for {set r 0} {$r < $rows} {incr r} {
    set dummies {}
    for {set c 0} {$c < $cols} {incr c} {
        if {[lindex $grid $r $c] ne "D"} continue
        set name RD_$dummy
        incr dummy
        place $name $unit 0 [expr {$array_x0 + $c * $pitch_x}] $row_y($r)
        dict set dummies $c $name
    }
    foreach end {bottom top} {
        if {[dict size $dummies] == $cols} {
            lassign [terminal [dict get $dummies 0] $end] - y1 - y2
            rect metal1 $ring_left $y1 $ring_right $y2
            continue
        }
        set c 0
        while {[dict exists $dummies [expr {$c + 1}]]} {incr c}
        lassign [terminal [dict get $dummies $c] $end] - y1 x2 y2
        rect metal1 $ring_left $y1 $x2 $y2
        set c [expr {$cols - 1}]
        while {[dict exists $dummies [expr {$c - 1}]]} {incr c -1}
        lassign [terminal [dict get $dummies $c] $end] x1 y1 - y2
        rect metal1 $x1 $y1 $ring_right $y2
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

# Chain end on the dummy beside it, whose bottom contact is on the ring
lassign [lindex $chain $last] r c position
if {$position % 2} {error "trim_r: the chain ends on a top contact"}
set beside [expr {$r % 2 ? $c + 1 : $c - 1}]
if {[lindex $grid $r $beside] ne "D"} {error "trim_r: no dummy beside the chain's end"}
lassign [terminal [lindex $units $last] bottom] x1 y1 x2 y2
set beside_x [expr {$array_x0 + $beside * $pitch_x}]
rect metal1 [expr {min($x1, $beside_x)}] $y1 [expr {max($x2, $beside_x)}] $y2

# TAP LANES
# One metal2 lane from the top node of each segment to the switch strips, each at its own height inside
# the strips. A node outside that window is reached by a metal2 jog at its own x. The lane of the
# rightmost node is drawn lowest, so no lane crosses another one's jog when the nodes lie above the
# window, as they do here; the crossings are checked all the same.

set strips {}
for {set bit 0} {$bit < $bits} {incr bit} {
    if {$bit < $bits - 1} {
        dict set strips $bit [terminal NSW[expr {$bit + 1}] S]
    } else {
        dict set strips $bit [terminal NSW$bit D]
    }
}
lassign [dict get $strips 0] - window_low - window_high
set window_low [expr {$window_low + 0.16}]
set window_high [expr {$window_high - 0.16}]
set order [lsort -real -decreasing -index 1 [lmap bit [lsort -integer [dict keys $strips]] {
    list $bit [lindex $node([expr {$segment_start($bit) - 1}]) 0]
}]]
set height $window_low
set drawn {}
foreach entry $order {
    lassign $entry bit
    lassign $node([expr {$segment_start($bit) - 1}]) x low high
    if {$height > $window_high + 1e-6} {error "no room for the tap lane of segment $bit"}
    set y [expr {round($height * 200.0) / 200.0}]
    set via_y [expr {min(max($y, $low), $high)}]
    lassign [dict get $strips $bit] sx1 - sx2 -
    set strip_x [mid $sx1 $sx2]
    lappend drawn [list $bit $strip_x $x $y $via_y]
    set height [expr {$height + 0.58}]
}
foreach lane $drawn {
    lassign $lane bit strip_x x y via_y
    foreach other $drawn {
        lassign $other other_bit - other_x other_y other_via
        if {$other_bit == $bit || $other_via == $other_y} continue
        if {$other_x > $strip_x - 0.46 && $other_x < $x + 0.46 \
                && $y > min($other_y, $other_via) - 0.46 && $y < max($other_y, $other_via) + 0.46} {
            error "the tap lane of segment $bit crosses the jog of segment $other_bit"
        }
    }
}
foreach lane $drawn {
    lassign $lane bit strip_x x y via_y
    rect metal2 [expr {$strip_x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {min($y, $via_y) - 0.16}] [expr {$x + 0.16}] [expr {max($y, $via_y) + 0.16}]
    via1 $strip_x $y
    via1 $x $via_y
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
