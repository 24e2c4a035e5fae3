source cells/wmf_ref/design.tcl

set out_dir build/wmf_core
file mkdir $out_dir
cd $out_dir

# Delete cells saved by an earlier run: load would read them back and draw over them.
file delete {*}[glob -nocomplain *.mag]

drc off
units internal
snap internal
load wmf_core -silent

# GEOMETRY
# Coordinates in um, on the 5 nm grid

proc grid {value} {
    return [expr {round($value * 200.0)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc mid {a b} {
    return [expr {($a + $b) / 2.0}]
}

# DEVICE CELLS
# One cell per type and size

set cells {}

proc device_cell {spec} {
    global cells
    set type [dict get $spec type]
    set w [dict get $spec w]
    set l [dict get $spec l]
    set name [string map {. p} "${type}_w${w}_l${l}"]
    if {[dict exists $cells $name]} {return $name}

    load $name -silent
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [dict create w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 100 viasrc 100 viadrn 100]]
    set params [sky130::sky130_fd_pr__${type}_check $params]
    sky130::sky130_fd_pr__${type}_draw $params
    save $name
    load wmf_core -silent

    # Terminals read back from the .mag
    set layer {}
    set contacts {}
    set gate {}
    set outline {}
    set in [open $name.mag]
    foreach line [split [read $in] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        set box [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        if {$layer in {checkpaint nwell}} continue
        if {$layer in {ndiffc pdiffc}} {lappend contacts $box}
        if {$layer eq "polycont"} {set gate $box}
        if {$outline eq ""} {
            set outline $box
        } else {
            lassign $outline a b c d
            set outline [list [expr {min($a, $x1 / 200.0)}] [expr {min($b, $y1 / 200.0)}] \
                [expr {max($c, $x2 / 200.0)}] [expr {max($d, $y2 / 200.0)}]]
        }
    }
    close $in

    # The generator's metal1 overhangs each contact row by 30 nm across and 60 nm along.
    set contacts [lsort -real -index 0 $contacts]
    set terminals {}
    foreach key {left right} box $contacts {
        lassign $box x1 y1 x2 y2
        dict set terminals $key [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
    }
    lassign $gate x1 y1 x2 y2
    dict set terminals gate [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
    dict set terminals outline $outline
    dict set cells $name $terminals
    return $name
}

# getcell orientations 0, 90 (clockwise) and 270
proc turn {orient x y} {
    switch -- $orient {
        0 {return [list $x $y]}
        90 {return [list $y [expr {-$x}]]}
        270 {return [list [expr {-$y}] $x]}
    }
    error "orientation $orient"
}

proc turn_box {orient box dx dy} {
    lassign $box x1 y1 x2 y2
    lassign [turn $orient $x1 $y1] a b
    lassign [turn $orient $x2 $y2] c d
    return [list [expr {min($a, $c) + $dx}] [expr {min($b, $d) + $dy}] \
        [expr {max($a, $c) + $dx}] [expr {max($b, $d) + $dy}]]
}

# INSTANCES
# S and D are the left and right strips of an upright device, the upper and
# lower strips of a turned one.

set devices {}

proc outline_of {spec orient} {
    global cells
    set name [device_cell $spec]
    return [turn_box $orient [dict get $cells $name outline] 0 0]
}

proc place {inst spec orient x y} {
    global cells devices
    set name [device_cell $spec]
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent [format %.3fum [expr {[grid $x] / 200.0}]] [format %.3fum [expr {[grid $y] / 200.0}]]
    select clear
    set local [dict get $cells $name]
    set placed [dict create orient $orient]
    foreach key {left right gate outline} {
        dict set placed $key [turn_box $orient [dict get $local $key] $x $y]
    }
    if {$orient == 0} {
        dict set placed S [dict get $placed left]
        dict set placed D [dict get $placed right]
    } else {
        set first [dict get $placed left]
        set second [dict get $placed right]
        if {[lindex $first 1] > [lindex $second 1]} {
            dict set placed S $first
            dict set placed D $second
        } else {
            dict set placed S $second
            dict set placed D $first
        }
    }
    dict set placed G [dict get $placed gate]
    dict set devices $inst $placed
    return $placed
}

proc terminal {inst key} {
    global devices
    return [dict get $devices $inst $key]
}

# METAL
# Nets run on metal2 lanes into metal3 trunks, both 0.4 um wide. Lanes of one
# net either share a height or keep full spacing, since nearly aligned lanes crowd their vias.

set metal2 {}
set trunks {}

proc clear_of {net x1 y1 x2 y2} {
    global metal2
    foreach shape $metal2 {
        lassign $shape other a b c d
        if {$other eq $net && abs($b - $y1) < 1e-6} continue
        if {$x1 < $c + 0.14 && $x2 > $a - 0.14 && $y1 < $d + 0.14 && $y2 > $b - 0.14} {return 0}
    }
    return 1
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

set wires {}

proc wire {net inst key {want ""} {drop ""}} {
    global wires
    lappend wires [list $net $inst $key $want $drop]
}

# Trunk places: each net's trunk spans the via ranges of its wires and keeps
# metal3 spacing from the others; a preferred place is tried first.
proc place_trunks {order preferred from to} {
    global wires trunks
    set spans {}
    foreach wire $wires {
        lassign $wire net inst key want drop
        if {$drop ne ""} continue
        lassign [via_places $inst $key] - low high
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            set low [expr {min($low, $a)}]
            set high [expr {max($high, $b)}]
        }
        dict set spans $net [list $low $high]
    }
    set placed {}
    foreach net $order {
        if {![dict exists $spans $net]} continue
        lassign [dict get $spans $net] low high
        set tries {}
        if {[dict exists $preferred $net]} {lappend tries [dict get $preferred $net]}
        for {set x $from} {$x <= $to} {set x [expr {$x + 0.05}]} {lappend tries $x}
        set found ""
        foreach x $tries {
            set clear 1
            foreach other $placed {
                lassign $other a b c
                if {abs($a - $x) < 0.7 && $low - 0.5 < $c && $high + 0.5 > $b} {
                    set clear 0
                    break
                }
            }
            if {$clear} {
                set found $x
                break
            }
        }
        if {$found eq ""} {error "no room for the trunk of $net"}
        lappend placed [list $found $low $high]
        dict set trunks $net [list $found {}]
    }
}

# Via range on a terminal; from a turned device's strip a metal1 stub runs in over the channel
proc via_places {inst key} {
    global devices
    set orient [dict get $devices $inst orient]
    lassign [dict get $devices $inst $key] x1 y1 x2 y2
    set x [mid $x1 $x2]
    if {$orient == 0 && $key eq "G"} {
        return [list $x [expr {$y1 + 0.16}] [expr {$y1 + 0.16}] {}]
    }
    if {$orient == 0 || $key eq "G"} {
        if {$y2 - $y1 < 0.32} {return [list $x [expr {$y2 - 0.16}] [expr {$y2 - 0.16}] {}]}
        return [list $x [expr {$y1 + 0.16}] [expr {$y2 - 0.16}] {}]
    }
    lassign [dict get $devices $inst S] - sy1 - sy2
    lassign [dict get $devices $inst D] - dy1 - dy2
    set reach [expr {0.45 * ($sy1 - $dy2)}]
    set y [mid $y1 $y2]
    if {$key eq "S"} {return [list $x [expr {$y - $reach}] $y $y]}
    return [list $x $y [expr {$y + $reach}] $y]
}

# Terminal to trunk, or to metal1 at drop
proc lane {net inst key {want ""} {drop ""}} {
    global metal2 trunks
    lassign [via_places $inst $key] x low high strip
    if {$drop ne ""} {
        set to $drop
    } else {
        set to [lindex [dict get $trunks $net] 0]
    }
    if {$want eq ""} {set want [mid $low $high]}
    set want [expr {min(max($want, $low), $high)}]
    set steps [expr {int(round(($high - $low) / 0.05))}]
    set tries {}
    for {set i 0} {$i <= $steps} {incr i} {
        set y [expr {round(($low + 0.05 * $i) * 200.0) / 200.0}]
        lappend tries [list [expr {abs($y - $want)}] $y]
    }
    foreach try [lsort -real -index 0 $tries] {
        set y [lindex $try 1]
        set x1 [expr {min($x, $to) - 0.2}]
        set x2 [expr {max($x, $to) + 0.2}]
        if {![clear_of $net $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]]} continue
        lappend metal2 [list $net $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]]
        rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
        via1 $x $y
        if {$strip ne ""} {
            rect metal1 [expr {$x - 0.16}] $strip [expr {$x + 0.16}] $y
        }
        if {$drop ne ""} {
            via1 $to $y
        } else {
            via2 $to $y
            set entry [dict get $trunks $net]
            lset entry 1 end+1 $y
            dict set trunks $net $entry
        }
        return $y
    }
    error "no lane for $net at $inst $key"
}

proc draw_trunks {} {
    global trunks
    set drawn {}
    dict for {net trunk} $trunks {
        lassign $trunk x heights
        if {[llength $heights] == 0} continue
        set y1 [expr {[tcl::mathfunc::min {*}$heights] - 0.2}]
        set y2 [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
        foreach other $drawn {
            lassign $other name a b c
            if {abs($a - $x) < 0.7 && $y1 < $c + 0.3 && $y2 > $b - 0.3} {
                error "trunks $net and $name overlap"
            }
        }
        lappend drawn [list $net $x $y1 $y2]
        rect metal3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    }
}

proc trunk_middle {net} {
    global trunks
    lassign [dict get $trunks $net] x heights
    return [list $x [mid [tcl::mathfunc::min {*}$heights] [tcl::mathfunc::max {*}$heights]]]
}

# TAPS
# Taps are 0.47 um wide and kept 0.3 um from device outlines, which gives the
# offsets of 0.235, 0.535 and 0.77 um used below.

proc tap {kind x1 y1 x2 y2} {
    set diff [expr {$kind eq "n" ? "nsubdiff" : "psubdiff"}]
    set contact [expr {$kind eq "n" ? "nsubdiffcont" : "psubdiffcont"}]
    rect $diff $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        set y [mid $y1 $y2]
        rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
        rect locali [expr {$x1 + 0.07}] [expr {$y - 0.165}] [expr {$x2 - 0.07}] [expr {$y + 0.165}]
        rect viali [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
        rect metal1 [expr {$x1 + 0.07}] [expr {$y - 0.165}] [expr {$x2 - 0.07}] [expr {$y + 0.165}]
    } else {
        set x [mid $x1 $x2]
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.15}] [expr {$x + 0.085}] [expr {$y2 - 0.15}]
        rect locali [expr {$x - 0.165}] [expr {$y1 + 0.07}] [expr {$x + 0.165}] [expr {$y2 - 0.07}]
        rect viali [expr {$x - 0.085}] [expr {$y1 + 0.15}] [expr {$x + 0.085}] [expr {$y2 - 0.15}]
        rect metal1 [expr {$x - 0.165}] [expr {$y1 + 0.07}] [expr {$x + 0.165}] [expr {$y2 - 0.07}]
    }
}

proc ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 [expr {$y1 + 0.47}]
    tap $kind $x1 [expr {$y2 - 0.47}] $x2 $y2
    tap $kind $x1 $y1 [expr {$x1 + 0.47}] $y2
    tap $kind [expr {$x2 - 0.47}] $y1 $x2 $y2
}

# LOCAL METAL1

# Strip on to a tap
proc jog {inst key y} {
    lassign [terminal $inst $key] x1 y1 x2 y2
    rect metal1 $x1 [expr {min($y, $y1)}] $x2 [expr {max($y, $y2)}]
}

# Drain to gate
proc diode {inst} {
    global devices
    lassign [terminal $inst G] gx1 gy1 gx2 gy2
    lassign [terminal $inst D] dx1 dy1 dx2 dy2
    if {[dict get $devices $inst orient] == 0} {
        rect metal1 [expr {$gx2 - 0.2}] [expr {$dy2 - 0.2}] $dx2 $gy2
    } elseif {$gx2 < $dx1} {
        rect metal1 $gx1 $dy1 [expr {$dx1 + 0.2}] [expr {$gy1 + 0.2}]
    } else {
        rect metal1 [expr {$dx2 - 0.2}] $dy1 $gx2 [expr {$gy1 + 0.2}]
    }
}

# Upright dummy under one plate
proc cover {inst {y ""} {x ""}} {
    lassign [terminal $inst S] sx1 sy1 sx2 sy2
    lassign [terminal $inst D] dx1 dy1 dx2 dy2
    lassign [terminal $inst G] gx1 gy1 gx2 gy2
    set y1 $sy1
    set y2 $gy2
    if {$y ne ""} {
        set y1 [expr {min($y1, $y)}]
        set y2 [expr {max($y2, $y)}]
    }
    set x1 $sx1
    set x2 $dx2
    if {$x ne ""} {
        set x1 [expr {min($x1, $x)}]
        set x2 [expr {max($x2, $x)}]
    }
    rect metal1 $x1 $y1 $x2 $y2
}

# PORTS AND PROBES

proc pin {name layer x y {index ""}} {
    box values [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# SERIES STACKS
# Turned devices side by side, the first one's rail strip on the rail side and inner nodes joined on
# alternate sides

proc rail_key {rail} {
    return [expr {$rail eq "top" ? "S" : "D"}]
}

proc stack {name spec x y rail {inner_gap 0.3}} {
    set series [expr {[dict exists $spec series] ? [dict get $spec series] : 1}]
    set insts {}
    for {set i 0} {$i < $series} {incr i} {
        set orient [expr {$i % 2 ? 90 : 270}]
        lassign [outline_of $spec $orient] ox1 - ox2 -
        set inst [expr {$series > 1 ? "${name}_$i" : $name}]
        place $inst $spec $orient [expr {$x - $ox1}] $y
        set x [expr {$x - $ox1 + $ox2 + $inner_gap}]
        lappend insts $inst
    }

    # Inner nodes joined on the far side first, then on the rail side, in turn. Devices joined on the
    # rail side face each other with their gate strips, whose ends reach the strips' height, so that
    # join runs on a bar beyond the outlines. Such a stack needs rail_clearance to its rail taps.
    set far [expr {$rail eq "top" ? "D" : "S"}]
    set near [expr {$rail eq "top" ? "S" : "D"}]
    for {set i 0} {$i < $series - 1} {incr i} {
        set first [lindex $insts $i]
        set second [lindex $insts $i+1]
        if {$i % 2 == 0} {
            lassign [terminal $first $far] x1 y1
            lassign [terminal $second $far] - - x2 y2
            rect metal1 $x1 $y1 $x2 $y2
            continue
        }
        lassign [terminal $first outline] - low - high
        if {$rail eq "top"} {
            set bar [list [expr {$high + 0.16}] [expr {$high + 0.3}]]
        } else {
            set bar [list [expr {$low - 0.3}] [expr {$low - 0.16}]]
        }
        lassign $bar bar_low bar_high
        foreach inst [list $first $second] {
            lassign [terminal $inst $near] sx1 sy1 sx2 sy2
            rect metal1 $sx1 [expr {min($sy1, $bar_low)}] $sx2 [expr {max($sy2, $bar_high)}]
        }
        lassign [terminal $first $near] x1
        lassign [terminal $second $near] - - x2
        rect metal1 $x1 $bar_low $x2 $bar_high
    }
    return $insts
}

# Room between a stack and its rail taps, for the bars of joins on the rail side
proc rail_clearance {spec} {
    set series [expr {[dict exists $spec series] ? [dict get $spec series] : 1}]
    return [expr {$series > 2 ? 0.5 : 0.3}]
}

proc stack_width {spec gap} {
    set series [expr {[dict exists $spec series] ? [dict get $spec series] : 1}]
    set width [expr {($series - 1) * $gap}]
    for {set i 0} {$i < $series} {incr i} {
        lassign [outline_of $spec [expr {$i % 2 ? 90 : 270}]] x1 - x2 -
        set width [expr {$width + $x2 - $x1}]
    }
    return $width
}

# Output strip
proc output_key {insts rail} {
    set key [rail_key $rail]
    if {[llength $insts] % 2} {
        return [expr {$key eq "S" ? "D" : "S"}]
    }
    return $key
}

proc stack_right {insts} {
    return [lindex [terminal [lindex $insts end] outline] 2]
}

# Dummy stack under one bar
proc cover_stack {insts rail y} {
    lassign [terminal [lindex $insts 0] G] x1 gy1 - gy2
    lassign [terminal [lindex $insts end] G] - - x2 -
    if {$rail eq "top"} {
        rect metal1 $x1 [expr {$gy2 - 0.2}] $x2 $y
    } else {
        rect metal1 $x1 $y $x2 [expr {$gy1 + 0.2}]
    }
    if {[llength $insts] == 1} {
        lassign [terminal [lindex $insts 0] outline] ox1 oy1 ox2 oy2
        rect metal1 [expr {min($x1, $ox1)}] $oy1 [expr {max($x2, $ox2)}] $oy2
    }
}

proc with_ring {rows} {
    set edge [lrepeat [expr {[llength [lindex $rows 0]] + 2}] D]
    set grid [list $edge]
    foreach row $rows {lappend grid [list D {*}$row D]}
    lappend grid $edge
    return $grid
}

# Top including the gate via pad
proc top_of {spec} {
    global cells
    set name [device_cell $spec]
    lassign [dict get $cells $name outline] - - - y2
    lassign [dict get $cells $name gate] - gy1 - -
    return [expr {max($y2, $gy1 + 0.32)}]
}

proc bottom_of {spec} {
    return [lindex [outline_of $spec 0] 1]
}

proc width_of {spec} {
    lassign [outline_of $spec 0] x1 - x2 -
    return [expr {$x2 - $x1}]
}

# Upright row, bottoms aligned
proc upright_row {x y gap args} {
    foreach {inst spec} $args {
        lassign [outline_of $spec 0] x1 y1 x2 -
        place $inst $spec 0 [expr {$x - $x1}] [expr {$y - $y1}]
        set x [expr {$x - $x1 + $x2 + $gap}]
    }
    return $x
}

proc row_top {args} {
    set top -1e9
    foreach {inst spec} $args {
        lassign [terminal $inst outline] - - - y2
        lassign [terminal $inst G] - gy1 - -
        set top [expr {max($top, $y2, $gy1 + 0.32)}]
    }
    return $top
}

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

proc row_width {gap args} {
    set width [expr {-$gap}]
    foreach spec $args {
        set width [expr {$width + [width_of $spec] + $gap}]
    }
    return $width
}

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
    lane {*}$wire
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
set port_at(vss) [list $core_ring_left $core_y(2)]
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
foreach net {pg ng pc j jb x nb1 y1 y2} {
    pin $net metal3 {*}[trunk_middle $net]
}

# Save and write
select top cell
save wmf_core
gds write wmf_core
quit -noprompt
