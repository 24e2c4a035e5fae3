source cells/wmf_ref/design.tcl
source cells/lib/layout.tcl

begin_cell wmf_sink

set unit [dict get $design sink_unit]
set cascode [dict get $design cascode_n]
set grid [dict get $design arrays sink_n rows]
set rows [llength $grid]
set cols [llength [lindex $grid 0]]

# SLOTS
# The first and last rows are dummies, and so are both ends of every row. Each group is centred on the
# array's centre.

foreach r [list 0 [expr {$rows - 1}]] {
    if {[lsort -unique [lindex $grid $r]] ne "D"} {error "sink_n: row $r lacks the dummies at the column ends"}
}
set places {}
for {set r 0} {$r < $rows} {incr r} {
    set row [lindex $grid $r]
    if {[llength $row] != $cols} {error "sink_n: row $r has [llength $row] slots, not $cols"}
    if {[lindex $row 0] ne "D" || [lindex $row end] ne "D"} {error "sink_n: row $r lacks a dummy at an end"}
    if {$r == 0 || $r == $rows - 1} continue
    if {"D" in [lrange $row 1 end-1]} {error "sink_n: row $r has a dummy between units"}
    for {set c 1} {$c < $cols - 1} {incr c} {
        dict lappend places [lindex $row $c] [list $r $c]
    }
}
foreach {group count} [dict get $design sink_groups] {
    if {![dict exists $places $group] || [llength [dict get $places $group]] != $count} {
        error "sink_n: $group does not hold $count slots"
    }
    set sum_r 0
    set sum_c 0
    foreach place [dict get $places $group] {
        lassign $place r c
        incr sum_r $r
        incr sum_c $c
    }
    if {2 * $sum_r != $count * ($rows - 1) || 2 * $sum_c != $count * ($cols - 1)} {
        error "sink_n: $group is not centred on the array"
    }
}

# ARRAY
# Each slot is a stack of turned devices side by side, as in the core's mirror. Upper rows keep their
# rail strips on top, lower rows at the bottom. A slot is 20.6 um tall, so p-taps run between all rows:
# with a tap on one side only, n-diffusion would lie 15 um or more from a p-tap (LU.2).

lassign [outline_of $unit 270] - slot_bottom - slot_top
set slot_pitch [expr {[stack_width $unit 0.3] + 0.4}]
set pitch_y [expr {$slot_top - $slot_bottom + 1.07}]
set array_x0 0.77
set column_x [expr {$array_x0 + $cols * $slot_pitch - 0.4 + 0.3}]
set cell_right [expr {$column_x + [width_of $cascode] + 0.77}]
for {set r 0} {$r < $rows} {incr r} {
    set row_y($r) [expr {0.77 - $slot_bottom + ($rows - 1 - $r) * $pitch_y}]
}
set array_top [expr {$row_y(0) + $slot_top}]
set cell_top [expr {$array_top + 0.77}]

# Tap beside a row's rail strips
proc rail_tap {r rail} {
    global row_y slot_bottom slot_top
    if {$rail eq "top"} {return [expr {$row_y($r) + $slot_top + 0.535}]}
    return [expr {$row_y($r) + $slot_bottom - 0.535}]
}

# Cascodes upright in a column beside the top row of dummies, between the tap under that row and the
# ring's top side. NDC sits lowest, so that the nd trunk from the slots' gates ends at its drain below the
# short isnk0 and isnk1 trunks on the same strip.
set y [expr {[rail_tap 1 top] + 0.535}]
foreach inst {NDC NS0C NS1C} {
    upright_row $column_x $y 0.5 $inst $cascode
    set y [expr {[row_top $inst -] + 0.5}]
}
if {$y - 0.5 > $cell_top - 0.77 + 1e-6} {error "cascodes overrun the top row"}

# Ring and taps
ring p 0 0 $cell_right $cell_top
for {set r 0} {$r < $rows} {incr r} {
    set y [rail_tap $r top]
    tap p 0 [expr {$y - 0.235}] $cell_right [expr {$y + 0.235}]
}

# Slots, rails and dummies
set slots {}
set counts {}
set dummy 0
for {set r 0} {$r < $rows} {incr r} {
    set rail [expr {2 * $r < $rows ? "top" : "bottom"}]
    for {set c 0} {$c < $cols} {incr c} {
        set group [lindex $grid $r $c]
        set x [expr {$array_x0 + $c * $slot_pitch}]
        if {$group eq "D"} {
            set insts [stack SD_$dummy $unit $x $row_y($r) $rail]
            incr dummy
            cover_stack $insts $rail [rail_tap $r $rail]
            continue
        }
        set index [expr {[dict exists $counts $group] ? [dict get $counts $group] : 0}]
        dict incr counts $group
        set insts [stack ${group}_$index $unit $x $row_y($r) $rail]
        jog [lindex $insts 0] [rail_key $rail] [rail_tap $r $rail]
        lappend slots [list $insts $group $rail $r]
    }
}

# ROUTING
# Slot gates and NDC's drain on nd, slot outputs to the cascode sources, all on metal2 lanes to metal3 trunks

foreach inst {NDC NS0C NS1C} {
    wire vc $inst G
}
set outputs {ND xd NS0 x0 NS1 x1}
set groups [dict keys $outputs]
foreach slot $slots {
    lassign $slot insts group rail r
    set key [output_key $insts $rail]
    set inward [expr {$key eq "S" ? -1 : 1}]
    lassign [terminal [lindex $insts end] $key] - y1 - y2
    set want [expr {[mid $y1 $y2] + $inward * (2.0 + 0.6 * [lsearch $groups $group])}]
    wire [dict get $outputs $group] [lindex $insts end] $key $want
    foreach inst $insts {
        wire nd $inst G [expr {$row_y($r) - $inward * 3.0}]
    }
}
foreach {inst net} {NDC xd NS0C x0 NS1C x1} {
    wire $net $inst S
}
wire nd NDC D
wire isnk0 NS0C D
wire isnk1 NS1C D

set preferred {}
foreach {inst key net} {NDC S xd NS0C S x0 NS1C S x1 NDC D nd NS0C D isnk0 NS1C D isnk1} {
    dict set preferred $net [lindex [via_places $inst $key] 0]
}
place_trunks {xd x0 x1 nd isnk0 isnk1 vc} $preferred [expr {$array_x0 + 0.2}] [expr {$cell_right - 0.97}]
foreach wire $wires {
    lane {*}$wire
}
draw_trunks

# PORTS
# Schematic order. The level above lands on the metal3 trunks from metal4, so the short trunks of vc,
# isnk0 and isnk1 are drawn 1.2 um long.

pin vss metal1 [mid 0 $cell_right] 0.235 1
set index 2
foreach net {nd vc isnk0 isnk1} {
    pin $net metal3 {*}[trunk_pad $net 1.2] $index
    incr index
}
foreach net {xd x0 x1} {
    pin $net metal3 {*}[trunk_middle $net]
}

finish_cell
