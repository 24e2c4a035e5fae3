source cells/wmf_ref/design.tcl
source cells/lib/layout.tcl

begin_cell wmf_core

# CELL WIDTH
# Mirror over the core at the left, bias and start-up to its right. The core's
# ring is widened when those need more room than the core array.

set arrays [dict get $design arrays]
set bias [dict get $design bias]
set startup [dict get $design startup]
set mirror [dict get $arrays mirror_p]
set mirror_unit [dict get $design [dict get $mirror unit]]
set mirror_grid [with_ring [dict get $mirror rows]]
set mirror_rows [llength $mirror_grid]
set mirror_cols [llength [lindex $mirror_grid 0]]
lassign [outline_of $mirror_unit 270] - slot_bottom - slot_top
set slot_pitch [expr {[stack_width $mirror_unit 0.3] + 0.4}]
set mirror_pitch_y [expr {$slot_top - $slot_bottom + 1.07}]
set mirror_left 0.18
set mirror_x0 [expr {$mirror_left + 0.77}]
set mirror_right [expr {$mirror_x0 + $mirror_cols * $slot_pitch - 0.4 + 0.77}]

set long_width -0.4
foreach spec [list [dict get $bias pvc] [dict get $startup pj] [dict get $bias pb] [dict get $startup pinv]] {
    set long_width [expr {$long_width + [stack_width $spec 0.3] + 0.4}]
}
set cascode_p [dict get $design cascode_p]
set cascode_n [dict get $design cascode_n]
set needed [expr {max($long_width, [row_width 0.5 {*}[lrepeat 5 $cascode_p]]) + 1.25}]
set needed [expr {max($needed, 1.18 + 1.54 + [row_width 0.5 $cascode_n $cascode_n $cascode_n [dict get $bias nb2]])}]
set needed [expr {max($needed, 1.18 + 1.54 + [row_width 0.5 [dict get $startup nsu] [dict get $bias nb1] \
    [dict get $bias npc] [dict get $startup ninv]])}]
set needed [expr {max($needed, 1.18 + 1.54 + [row_width 0.5 [dict get $startup ns] [dict get $startup cjb]])}]

# CORE ARRAY
# P-taps also run between the ring rows and the inner rows: no n-diffusion
# may lie 15 um or more from a p-tap (LU.2).

set core [dict get $arrays core_n]
set core_unit [dict get $design [dict get $core unit]]
set core_grid [with_ring [dict get $core rows]]
set core_rows [llength $core_grid]
set core_cols [llength [lindex $core_grid 0]]
lassign [outline_of $core_unit 0] unit_left unit_bottom unit_right -
set core_pitch_x [expr {$unit_right - $unit_left + 0.32}]
set core_pitch_y [expr {[top_of $core_unit] - $unit_bottom + 0.39}]
set tap_gap [expr {[top_of $core_unit] - $unit_bottom + 1.07}]

set core_x0 [expr {0.77 - $unit_left}]
set y [expr {0.77 - $unit_bottom}]
for {set r [expr {$core_rows - 1}]} {$r >= 0} {incr r -1} {
    set core_y($r) $y
    set y [expr {$y + ($r == $core_rows - 1 || $r == 1 ? $tap_gap : $core_pitch_y)}]
}
set core_right [expr {max($core_x0 + ($core_cols - 1) * $core_pitch_x + $unit_right + 0.77, $mirror_right + $needed)}]
set core_top [expr {$core_y(0) + [top_of $core_unit] + 0.77}]
set core_tap_low [expr {$core_y([expr {$core_rows - 1}]) + [top_of $core_unit] + 0.535}]
set core_tap_high [expr {$core_y(1) + [top_of $core_unit] + 0.535}]

# Ring and taps
ring p 0 0 $core_right $core_top
foreach y [list $core_tap_low $core_tap_high] {
    tap p 0 [expr {$y - 0.235}] $core_right [expr {$y + 0.235}]
}
set core_ring_left 0.235
set core_ring_right [expr {$core_right - 0.235}]
set core_ring_low 0.235
set core_ring_high [expr {$core_top - 0.235}]

# Units and dummies
set core_units {}
set core_dummies {}
set dummy 0
for {set r 0} {$r < $core_rows} {incr r} {
    for {set c 0} {$c < $core_cols} {incr c} {
        set group [lindex $core_grid $r $c]
        set x [expr {$core_x0 + $c * $core_pitch_x}]
        if {$group eq "D"} {
            set inst MD_$dummy
            incr dummy
            place $inst $core_unit 0 $x $core_y($r)
            if {$r == 0} {
                cover $inst $core_ring_high
            } elseif {$r == $core_rows - 1} {
                cover $inst $core_ring_low
            } elseif {$r == 1} {
                cover $inst $core_tap_high
            } elseif {$r == $core_rows - 2} {
                cover $inst $core_tap_low
            } elseif {$c == 0} {
                cover $inst "" $core_ring_left
            } elseif {$c == $core_cols - 1} {
                cover $inst "" $core_ring_right
            } else {
                cover $inst
                lappend core_dummies $inst
            }
            continue
        }
        set index [expr {[dict exists $core_units $group] ? [llength [dict get $core_units $group]] : 0}]
        set inst ${group}_$index
        place $inst $core_unit 0 $x $core_y($r)
        dict lappend core_units $group [list $inst $r]
    }
}

# MIRROR ARRAY
# N-taps run between all rows as well: a ring alone would leave p-diffusion 15 um
# or more from an n-tap (LU.3).
# Upper rows keep their rail strips on top, lower rows at the bottom.

set well_low [expr {$core_top + 1.0}]
for {set r 0} {$r < $mirror_rows} {incr r} {
    set mirror_y($r) [expr {$well_low + 0.95 - $slot_bottom + ($mirror_rows - 1 - $r) * $mirror_pitch_y}]
}
set mirror_top [expr {$mirror_y(0) + $slot_top + 0.77}]

# Ring, taps and well
ring n $mirror_left [expr {$well_low + 0.18}] $mirror_right $mirror_top
for {set r 1} {$r < $mirror_rows} {incr r} {
    set y [expr {$mirror_y($r) + $slot_top + 0.535}]
    tap n $mirror_left [expr {$y - 0.235}] $mirror_right [expr {$y + 0.235}]
}
rect nwell 0 $well_low [expr {$mirror_right + 0.18}] [expr {$mirror_top + 0.18}]

# Tap beside a row's rail strips
proc rail_tap {r rail} {
    global mirror_y slot_bottom slot_top
    if {$rail eq "top"} {return [expr {$mirror_y($r) + $slot_top + 0.535}]}
    return [expr {$mirror_y($r) + $slot_bottom - 0.535}]
}

# Slots
set mirror_slots {}
set dummy 0
set counts {}
for {set r 0} {$r < $mirror_rows} {incr r} {
    set rail [expr {2 * $r < $mirror_rows ? "top" : "bottom"}]
    for {set c 0} {$c < $mirror_cols} {incr c} {
        set group [lindex $mirror_grid $r $c]
        set x [expr {$mirror_x0 + $c * $slot_pitch}]
        if {$group eq "D"} {
            set insts [stack PD_$dummy $mirror_unit $x $mirror_y($r) $rail]
            incr dummy
            cover_stack $insts $rail [rail_tap $r $rail]
            continue
        }
        dict incr counts $group
        set insts [stack ${group}_[expr {[dict get $counts $group] - 1}] $mirror_unit $x $mirror_y($r) $rail]
        jog [lindex $insts 0] [rail_key $rail] [rail_tap $r $rail]
        lappend mirror_slots [list $insts $group $rail $r]
    }
}

# BIAS AND START-UP, P SIDE
# Long devices turned beside the first mirror row, cascodes below them, in a
# ring of n-taps that shares the mirror's right side.

set bias_right [expr {$core_right - 0.18}]
set tap_top [expr {$mirror_top - 0.235}]
set long_specs [list PVC [dict get $bias pvc] PJ [dict get $startup pj] \
    PB [dict get $bias pb] PINV [dict get $startup pinv]]
set long_top [expr {$mirror_y(0) + $slot_top}]
foreach {name spec} $long_specs {
    set long_top [expr {min($long_top, $mirror_y(0) + $slot_top + 0.3 - [rail_clearance $spec])}]
}
set tap_middle [rail_tap 1 top]
foreach {name spec} $long_specs {
    lassign [outline_of $spec 270] - y1 - y2
    set tap_middle [expr {min($tap_middle, $long_top - $y2 + $y1 - 0.535)}]
}
tap n [expr {$mirror_right - 0.47}] [expr {$tap_top - 0.235}] $bias_right $mirror_top
tap n [expr {$mirror_right - 0.47}] [expr {$tap_middle - 0.235}] $bias_right [expr {$tap_middle + 0.235}]

# Long devices
set x [expr {$mirror_right + 0.3}]
foreach {name spec} $long_specs {
    lassign [outline_of $spec 270] - y1 - y2
    set long($name) [stack $name $spec $x [expr {$long_top - $y2}] top]
    jog [lindex $long($name) 0] S $tap_top
    set x [expr {[stack_right $long($name)] + 0.4}]
}
if {$x - 0.4 > $bias_right - 0.77 + 1e-6} {error "long devices overrun the cell"}
if {[llength $long(PB)] > 1 || [llength $long(PINV)] > 1} {error "PB and PINV are single devices"}
diode PB

# Cascodes
set y [expr {$tap_middle - 0.535 - [top_of $cascode_p] + [bottom_of $cascode_p]}]
set x [upright_row [expr {$mirror_right + 0.3}] $y 0.5 \
    P1C $cascode_p P2C $cascode_p PS0C $cascode_p PS1C $cascode_p PFC $cascode_p]
if {$x > $bias_right - 0.27 + 1e-6} {error "cascodes overrun the cell"}
# Bottom and right taps, well
set tap_low [expr {$y - 0.535}]
tap n [expr {$mirror_right - 0.47}] [expr {$tap_low - 0.235}] $bias_right [expr {$tap_low + 0.235}]
tap n [expr {$bias_right - 0.47}] [expr {$tap_low - 0.235}] $bias_right $mirror_top
rect nwell $mirror_right [expr {$tap_low - 0.415}] $core_right [expr {$mirror_top + 0.18}]

# PULL-UP BAND
# The arming stack PU is far longer than the other long devices, so it gets a band of its own above the
# mirror, in a ring of n-taps that shares the mirror's top taps.
set pull_up [dict get $startup pu]
lassign [outline_of $pull_up 270] - pull_up_y1 - pull_up_y2
set pull_up_y [expr {$mirror_top + 0.3 - $pull_up_y1}]
set band_top [expr {$pull_up_y + $pull_up_y2 + [rail_clearance $pull_up] + 0.47}]
set x [expr {$mirror_left + 0.77}]
if {$x + [stack_width $pull_up 0.3] > $bias_right - 0.77 + 1e-6} {error "PU overruns the cell"}
set long(PU) [stack PU $pull_up $x $pull_up_y top]
ring n $mirror_left [expr {$mirror_top - 0.47}] $bias_right $band_top
jog [lindex $long(PU) 0] S [expr {$band_top - 0.235}]
rect nwell 0 $mirror_top $core_right [expr {$band_top + 0.18}]

# BIAS AND START-UP, N SIDE
# Ring of p-taps 1 um clear of the n-wells, sharing the core's top taps

set n_side_left [expr {$mirror_right + 1.18}]
set n_side_top [expr {$tap_low - 1.415}]
ring p $n_side_left [expr {$core_top - 0.47}] $core_right $n_side_top

# Lower row
set x [upright_row [expr {$n_side_left + 0.77}] [expr {$core_top + 0.3}] 0.5 \
    MCD_0 $cascode_n M2C $cascode_n MCD_1 $cascode_n NB2 [dict get $bias nb2]]
if {$x > $core_right - 0.27 + 1e-6} {error "bottom row overruns the cell"}
set n_side_tap [expr {[row_top MCD_0 - M2C - MCD_1 - NB2 -] + 0.535}]

# Upper row
tap p $n_side_left [expr {$n_side_tap - 0.235}] $core_right [expr {$n_side_tap + 0.235}]
set x [upright_row [expr {$n_side_left + 0.77}] [expr {$n_side_tap + 0.535}] 0.5 \
    NSU [dict get $startup nsu] NB1 [dict get $bias nb1] NPC [dict get $bias npc] NINV [dict get $startup ninv]]
if {$x > $core_right - 0.27 + 1e-6} {error "upper row overruns the cell"}
set n_side_tap_high [expr {[row_top NSU - NB1 - NPC - NINV -] + 0.535}]

# Third row
tap p $n_side_left [expr {$n_side_tap_high - 0.235}] $core_right [expr {$n_side_tap_high + 0.235}]
set x [upright_row [expr {$n_side_left + 0.77}] [expr {$n_side_tap_high + 0.535}] 0.5 \
    NS [dict get $startup ns] CJB [dict get $startup cjb]]
if {$x > $core_right - 0.27 + 1e-6} {error "third row overruns the cell"}
if {[row_top NS - CJB -] > $n_side_top - 0.77 + 1e-6} {error "third row reaches the taps"}

# Dummies, sources and diodes
foreach inst {MCD_0 MCD_1} {
    cover $inst [expr {$core_top - 0.235}]
}
foreach {inst key} {NSU S NB1 S NPC S NINV S} {
    jog $inst $key $n_side_tap
}
foreach {inst key} {NS S CJB S CJB D} {
    jog $inst $key $n_side_tap_high
}
diode NB1
diode NB2

# ROUTING
# Wires are listed first, most constrained first, and drawn once the trunks are placed.

# Gates of upright devices, whose vias cannot move
foreach inst {P1C P2C PS0C PS1C PFC} {
    wire pc $inst G
}
foreach {inst net} {NS ng CJB jb NINV j NSU j NB1 nb1 NPC nb1 NB2 vc M2C vc} {
    wire $net $inst G
}

foreach {group units} $core_units {
    if {$group ni {M1 M2}} {error "core_n: no wiring for group $group"}
    foreach unit $units {
        lassign $unit inst r
        if {$group eq "M1"} {diode $inst}
        wire ng $inst G
    }
}

# Cascode sources and drains
foreach {inst net} {P1C y1 P2C y2 PS0C ys0 PS1C ys1 PFC yf} {
    wire $net $inst S
}
wire pg P1C D
wire ng P2C D

# Mirror drains and gates
set drains {P1 y1 P2 y2 PS0 ys0 PS1 ys1 PF yf}
set groups [dict keys [dict get $design pmos_groups]]
foreach slot $mirror_slots {
    lassign $slot insts group rail r
    set key [output_key $insts $rail]
    set inward [expr {$key eq "S" ? -1 : 1}]
    lassign [terminal [lindex $insts end] $key] - y1 - y2
    set want [expr {[mid $y1 $y2] + $inward * (2.0 + 0.6 * [lsearch $groups $group])}]
    wire [dict get $drains $group] [lindex $insts end] $key $want
    foreach inst $insts {
        wire pg $inst G [expr {$mirror_y($r) - $inward * 3.0}]
    }
}

# Core sources and drains
foreach {group units} $core_units {
    foreach unit $units {
        lassign $unit inst r
        lassign [terminal $inst S] - - - top
        if {$group eq "M1"} {
            wire vss $inst S [expr {$top - 1.8}] $core_ring_right
        } else {
            wire s $inst S [expr {$top - 0.2}]
            wire x $inst D [expr {$top - 1.0}]
        }
    }
}
foreach inst $core_dummies {
    wire vss $inst S "" $core_ring_right
}

# Long devices
foreach inst $long(PVC) {
    wire pg $inst G
}
wire vc [lindex $long(PVC) end] [output_key $long(PVC) top]
foreach inst $long(PJ) {
    wire jb $inst G
}
wire j [lindex $long(PJ) end] [output_key $long(PJ) top]

# Pull-up gates on one vss lane, and that lane's trunk tied down to NS's source
lassign [terminal [lindex $long(PU) 0] G] - gate_low - gate_high
foreach inst $long(PU) {
    wire vss $inst G [mid $gate_low $gate_high]
}
lassign [terminal [lindex $long(PU) end] [output_key $long(PU) top]] - strip_low - strip_high
wire j [lindex $long(PU) end] [output_key $long(PU) top] [mid $strip_low $strip_high]
wire vss NS S
wire pc PB G
wire j PINV G
wire jb PINV D

# N side
wire pg M2C D
wire x M2C S
wire nb1 NB2 S
wire pc NPC D
wire j NS D
wire jb NINV D

# Start-up injector drain to pg
wire pg NSU D

# Trunks and lanes
# Nets fed by a cascode get their trunk on its strip, so those lanes cross nothing.
set preferred {}
foreach {inst net} {P1C y1 P2C y2 PS0C ys0 PS1C ys1 PFC yf} {
    dict set preferred $net [lindex [via_places $inst S] 0]
}
dict set preferred pg [lindex [via_places P1C D] 0]
dict set preferred ng [lindex [via_places P2C D] 0]
place_trunks {pg ng y1 y2 ys0 ys1 yf pc vc j jb nb1 x s vss} $preferred \
    [expr {$mirror_right + 0.4}] [expr {$core_right - 0.4}]
foreach wire $wires {
    set y [lane {*}$wire]
    if {[lrange $wire 0 1] eq {vss M1_0}} {
        set m1_return $y
    }
}
draw_trunks

# PORTS AND PROBES

# Output drains, on top-cell metal1
foreach {inst net} {PS0C isrc0 PS1C isrc1 PFC nd} {
    lassign [terminal $inst D] x1 y1 x2 y2
    rect metal1 $x1 $y1 $x2 $y2
    set port_at($net) [list [mid $x1 $x2] [mid $y1 $y2]]
}
set port_at(vdd) [list [expr {$mirror_left + 0.235}] $mirror_y(1)]
# vss beside the via where M1's source meets the ring, the star point that the top level joins the trim to
set port_at(vss) [list $core_ring_right [expr {$m1_return - 0.4}]]
set port_at(s) [trunk_middle s]
set port_at(vc) [trunk_middle vc]
# Ports in schematic order
set index 1
foreach net {vdd vss s nd vc isrc0 isrc1} {
    set layer [expr {$net in {s vc} ? "metal3" : "metal1"}]
    pin $net $layer {*}$port_at($net) $index
    incr index
}
# Probes
foreach net {pg ng pc j jb x nb1 y1 y2 ys0 ys1 yf} {
    pin $net metal3 {*}[trunk_middle $net]
}

finish_cell
