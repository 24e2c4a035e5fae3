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

set cascode_p [dict get $design cascode_p]
set cascode_n [dict get $design cascode_n]

# PU folds into two stacks of half its length in the right column
set pull_up [dict get $startup pu]
if {[dict get $pull_up series] % 2} {error "PU folds into two stacks of equal length"}
set pull_up_half [dict replace $pull_up series [expr {[dict get $pull_up series] / 2}]]

# P rows: half of PU with PVC and PB, the other half with PK, then PA and the cascodes
set first_row [stack_width $pull_up_half 0.3]
foreach spec [list [dict get $bias pvc] [dict get $bias pb]] {
    set first_row [expr {$first_row + 0.4 + [stack_width $spec 0.3]}]
}
set second_row [expr {[stack_width $pull_up_half 0.3] + 0.4 + [stack_width [dict get $startup pk] 0.3]}]
set third_row [row_width 0.5 [dict get $startup pa] {*}[lrepeat 5 $cascode_p]]
set needed [expr {max($first_row, $second_row, $third_row) + 1.25}]

# N rows
set needed [expr {max($needed, 1.18 + 1.54 + [row_width 0.5 $cascode_n $cascode_n $cascode_n [dict get $bias nb2] \
    [dict get $startup ck]])}]
set needed [expr {max($needed, 1.18 + 1.54 + [stack_width [dict get $startup ma] 0.3] + 0.5 \
    + [row_width 0.5 [dict get $bias nb1] [dict get $bias npc] [dict get $startup kpc] [dict get $startup kng] \
    [dict get $startup kvc]])}]
set needed [expr {max($needed, 1.18 + 1.54 + [row_width 0.5 [dict get $startup nsu] [dict get $startup nsd] \
    [dict get $startup ns]])}]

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
# Three rows beside the mirror, in a ring of n-taps that shares the mirror's right side. PU is folded: its
# first half runs from vdd at the middle tap, and its second half turns back under it, so that the two ends
# meet across that tap at the right and j leaves from the left.

set bias_right [expr {$core_right - 0.18}]
set tap_top [expr {$mirror_top - 0.235}]
set p_left [expr {$mirror_right + 0.3}]
lassign [outline_of $pull_up_half 270] - long_y1 - long_y2

# First row
set first_specs [list PVC [dict get $bias pvc] PB [dict get $bias pb]]
set clearance 0.3
foreach {name spec} $first_specs {
    set clearance [expr {max($clearance, [rail_clearance $spec])}]
}
set first_top [expr {$tap_top - 0.235 - $clearance}]
set long(PUA) [stack PUA $pull_up_half $p_left [expr {$first_top - $long_y2}] bottom]
set x [expr {[stack_right $long(PUA)] + 0.4}]
foreach {name spec} $first_specs {
    lassign [outline_of $spec 270] - y1 - y2
    set long($name) [stack $name $spec $x [expr {$first_top - $y2}] top]
    jog [lindex $long($name) 0] S $tap_top
    set x [expr {[stack_right $long($name)] + 0.4}]
}
if {$x - 0.4 > $bias_right - 0.77 + 1e-6} {error "first P row overruns the cell"}
if {[llength $long(PB)] > 1} {error "PB is a single device"}
diode PB
set tap_fold [expr {$first_top - $long_y2 + $long_y1 - [rail_clearance $pull_up_half] - 0.235}]

# Second row
set pk [dict get $startup pk]
set second_top [expr {$tap_fold - 0.235 - max([rail_clearance $pull_up_half], [rail_clearance $pk])}]
set long(PUB) [stack PUB $pull_up_half $p_left [expr {$second_top - $long_y2}] top]
lassign [outline_of $pk 270] - y1 - y2
set long(PK) [stack PK $pk [expr {[stack_right $long(PUB)] + 0.4}] [expr {$second_top - $y2}] top]
if {[stack_right $long(PK)] > $bias_right - 0.77 + 1e-6} {error "second P row overruns the cell"}
jog [lindex $long(PUA) 0] [rail_key bottom] $tap_fold
jog [lindex $long(PK) 0] S $tap_fold
set tap_third [expr {$second_top - $long_y2 + $long_y1 - 0.535}]

# The two halves of PU joined across the middle tap, which is broken for it
set fold_a [terminal [lindex $long(PUA) end] [output_key $long(PUA) bottom]]
set fold_b [terminal [lindex $long(PUB) end] [output_key $long(PUB) top]]
if {abs([lindex $fold_a 0] - [lindex $fold_b 0]) > 1e-6} {error "the halves of PU are not aligned"}
lassign $fold_a fold_x1 - fold_x2 fold_y2
rect metal1 $fold_x1 [lindex $fold_b 1] $fold_x2 $fold_y2
tap n [expr {$mirror_right - 0.47}] [expr {$tap_fold - 0.235}] [expr {$fold_x1 - 0.3}] [expr {$tap_fold + 0.235}]
tap n [expr {$fold_x2 + 0.3}] [expr {$tap_fold - 0.235}] $bias_right [expr {$tap_fold + 0.235}]

# Third row: the arming switch PA, then the cascodes, on one line. PA's gate stays a lane's pitch below the
# cascodes' gates, whose pc lane runs over it to its trunk.
set pa [dict get $startup pa]
set cascode_height [expr {[top_of $cascode_p] - [bottom_of $cascode_p]}]
if {[top_of $pa] - [bottom_of $pa] + 0.6 > $cascode_height} {error "PA reaches the cascodes' gates"}
set tap_low [expr {$tap_third - 0.535 - $cascode_height - 0.535}]
set x [upright_row $p_left [expr {$tap_low + 0.535}] 0.5 \
    PA $pa P1C $cascode_p P2C $cascode_p PS0C $cascode_p PS1C $cascode_p PFC $cascode_p]
if {$x - 0.5 > $bias_right - 0.77 + 1e-6} {error "third P row overruns the cell"}
jog PA S $tap_low

# Taps and well
tap n [expr {$mirror_right - 0.47}] [expr {$tap_top - 0.235}] $bias_right $mirror_top
foreach y [list $tap_third $tap_low] {
    tap n [expr {$mirror_right - 0.47}] [expr {$y - 0.235}] $bias_right [expr {$y + 0.235}]
}
tap n [expr {$bias_right - 0.47}] [expr {$tap_low - 0.235}] $bias_right $mirror_top
rect nwell $mirror_right [expr {$tap_low - 0.415}] $core_right [expr {$mirror_top + 0.18}]

# BIAS AND START-UP, N SIDE
# Ring of p-taps 1 um clear of the n-wells, sharing the core's top taps

set n_side_left [expr {$mirror_right + 1.18}]
set n_side_top [expr {$tap_low - 1.415}]
ring p $n_side_left [expr {$core_top - 0.47}] $core_right $n_side_top

# Lower row
# CK stands 0.1 um higher than the rest, so that its gate's lane to the k trunk clears NB2's lane to the vc
# trunk, which runs at NB2's gate beside it.
set lower_row [list MCD_0 $cascode_n M2C $cascode_n MCD_1 $cascode_n NB2 [dict get $bias nb2] \
    CK [dict get $startup ck]]
set x [upright_row [expr {$n_side_left + 0.77}] [expr {$core_top + 0.3}] 0.5 {*}[lrange $lower_row 0 end-2]]
set x [upright_row $x [expr {$core_top + 0.4}] 0.5 {*}[lrange $lower_row end-1 end]]
if {$x > $core_right - 0.27 + 1e-6} {error "bottom row overruns the cell"}
set n_side_tap [expr {[row_top {*}$lower_row] + 0.535}]

# Upper row, the sense stack MA turned at its left and the injectors NKC, NKG and NKV at its right. Each
# injector sits a step above the one before, so that its lanes pass over the lower ones' vias to the trunks.
tap p $n_side_left [expr {$n_side_tap - 0.235}] $core_right [expr {$n_side_tap + 0.235}]
set sense [dict get $startup ma]
lassign [outline_of $sense 270] - sense_y1
set sense_stack [stack MA $sense [expr {$n_side_left + 0.77}] [expr {$n_side_tap + 0.535 - $sense_y1}] top]
set x [upright_row [expr {[stack_right $sense_stack] + 0.5}] [expr {$n_side_tap + 0.535}] 0.5 \
    NB1 [dict get $bias nb1] NPC [dict get $bias npc]]
set y [expr {$n_side_tap + 0.535}]
foreach {inst key} {NKC kpc NKG kng NKV kvc} {
    set x [upright_row $x $y 0.5 $inst [dict get $startup $key]]
    set y [expr {[row_top $inst -] + 0.3}]
}
if {$x > $core_right - 0.27 + 1e-6} {error "upper row overruns the cell"}
set upper_row {}
foreach inst [list {*}$sense_stack NB1 NPC NKC NKG NKV] {
    lappend upper_row $inst -
}
set n_side_tap_high [expr {[row_top {*}$upper_row] + 0.535}]

# Third row
# NSD is placed left of NSU so that the two strips of nsd face each other, and one metal1 bar joins them.
tap p $n_side_left [expr {$n_side_tap_high - 0.235}] $core_right [expr {$n_side_tap_high + 0.235}]
set x [upright_row [expr {$n_side_left + 0.77}] [expr {$n_side_tap_high + 0.535}] 0.5 \
    NSD [dict get $startup nsd] NSU [dict get $startup nsu] NS [dict get $startup ns]]
if {$x > $core_right - 0.27 + 1e-6} {error "third row overruns the cell"}
if {[row_top NSD - NSU - NS -] > $n_side_top - 0.77 + 1e-6} {error "third row reaches the taps"}
lassign [terminal NSD D] x1 low_left - high_left
lassign [terminal NSU S] - low_right x2 high_right
rect metal1 $x1 [expr {max($low_left, $low_right)}] $x2 [expr {min($high_left, $high_right)}]

# Dummies, sources and diodes
foreach inst {MCD_0 MCD_1} {
    cover $inst [expr {$core_top - 0.235}]
}
foreach {inst key} {CK S CK D} {
    jog $inst $key [expr {$core_top - 0.235}]
}
foreach {inst key} {NB1 S NPC S NKC S} {
    jog $inst $key $n_side_tap
}
foreach {inst key} {NSD S NS S} {
    jog $inst $key $n_side_tap_high
}
diode NB1
diode NB2
diode NSD

# ROUTING
# Wires are listed first, most constrained first, and drawn once the trunks are placed.

# Gates of upright devices, whose vias cannot move
foreach inst {P1C P2C PS0C PS1C PFC} {
    wire pc $inst G
}
foreach {inst net} {NS ng CK k NB1 nb1 NPC nb1 NB2 vc M2C vc PA k NSU j NKC j NKG j NKV j} {
    wire $net $inst G
}

# Strips of the narrow devices, whose vias have little room to move
wire pg NSU D
# The injectors' trunks lie to their left, so a drain's lane passes under the gate's and the source's vias.
# It keeps to the foot of its strip, and the source's lane to the top, under the gate's lane.
foreach {inst net} {NKC pc NKG vdd NKV vdd} {
    wire $net $inst D [lindex [via_places $inst D] 1]
}
foreach {inst net} {NKG ng NKV vc} {
    wire $net $inst S [lindex [via_places $inst S] 2]
}
# vdd for the drains of NKG and NKV, from PA's source strip, which is jogged to the n-tap below it
wire vdd PA S

foreach {group units} $core_units {
    if {$group ni {M1 M2}} {error "core_n: no wiring for group $group"}
    foreach unit $units {
        lassign $unit inst r
        if {$group eq "M1"} {diode $inst}
        wire ng $inst G
    }
}

# Cascode sources and drains, at the foot of their strips
foreach {inst net} {P1C y1 P2C y2 PS0C ys0 PS1C ys1 PFC yf} {
    wire $net $inst S [lindex [via_places $inst S] 1]
}
wire pg P1C D [lindex [via_places P1C D] 1]
wire ng P2C D [lindex [via_places P2C D] 1]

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
foreach inst $long(PK) {
    wire pg $inst G
}
wire k [lindex $long(PK) end] [output_key $long(PK) top]

# Pull-up gates on one vss lane in each row, and that lane's trunk tied down to NS's source. j leaves from
# the free end of the second half.
foreach half {PUA PUB} {
    lassign [terminal [lindex $long($half) 0] G] - gate_low - gate_high
    foreach inst $long($half) {
        wire vss $inst G [mid $gate_low $gate_high]
    }
}
lassign [terminal [lindex $long(PUB) 0] [rail_key top]] - strip_low - strip_high
wire j [lindex $long(PUB) 0] [rail_key top] [mid $strip_low $strip_high]
wire vss NS S
wire pc PB G

# N side
wire pg M2C D
wire x M2C S
wire nb1 NB2 S
wire pc NPC D
wire j NS D
foreach inst $sense_stack {
    wire ng $inst G
}
wire s [lindex $sense_stack 0] [rail_key top]
wire k [lindex $sense_stack end] [output_key $sense_stack top]

# Arming switch
wire j PA D

# Trunks and lanes
# Nets fed by a cascode get their trunk on its strip, and vdd on PA's source strip, so those lanes cross nothing.
set preferred {}
foreach {inst net} {P1C y1 P2C y2 PS0C ys0 PS1C ys1 PFC yf} {
    dict set preferred $net [lindex [via_places $inst S] 0]
}
dict set preferred pg [lindex [via_places P1C D] 0]
dict set preferred ng [lindex [via_places P2C D] 0]
dict set preferred vdd [lindex [via_places PA S] 0]
place_trunks {pg ng y1 y2 ys0 ys1 yf vdd pc vc j k nb1 x s vss} $preferred \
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
foreach net {pg ng pc j k x nb1 y1 y2 ys0 ys1 yf} {
    pin $net metal3 {*}[trunk_middle $net]
}

finish_cell
