# CELL
# Each cell script calls begin_cell first, from the project's root, and finish_cell last.

proc begin_cell {name} {
    global top_cell cells devices metal2 trunks wires placed
    set top_cell $name
    set cells {}
    set devices {}
    set metal2 {}
    set trunks {}
    set wires {}
    set placed {}

    file mkdir build/$name
    cd build/$name

    # Delete cells saved by an earlier run: load would read them back and draw over them.
    file delete {*}[glob -nocomplain *.mag]

    drc off
    units internal
    snap internal
    load $name -silent
}

proc finish_cell {} {
    global top_cell
    select top cell
    save $top_cell
    gds write $top_cell
    quit -noprompt
}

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
# One cell per type and size. A MOS cell has the terminals left, right and gate,
# a resistor cell bottom and top.

proc device_cell {spec} {
    global cells top_cell
    set type [dict get $spec type]
    set l [dict get $spec l]
    set resistor [string match res_* $type]
    if {$resistor} {
        set name [string map {. p} "${type}_l${l}"]
        set asked [dict create l $l nx 1 m 1 guard 0 vias 1]
    } else {
        set w [dict get $spec w]
        set name [string map {. p} "${type}_w${w}_l${l}"]
        set asked [dict create w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 100 viasrc 100 viadrn 100]
    }
    if {[dict exists $cells $name]} {return $name}

    load $name -silent
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] $asked]
    set params [sky130::sky130_fd_pr__${type}_check $params]
    sky130::sky130_fd_pr__${type}_draw $params
    save $name
    load $top_cell -silent

    # Terminals read back from the .mag
    set layer {}
    set contacts {}
    set gate {}
    set outline {}
    set contact_layers [expr {$resistor ? "viali" : "ndiffc pdiffc"}]
    set in [open $name.mag]
    foreach line [split [read $in] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} continue
        set box [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        if {$layer in {checkpaint nwell}} continue
        if {$layer in $contact_layers} {lappend contacts $box}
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

    # The generators' metal1 overhangs each contact by 30 nm across and 60 nm along.
    set terminals {}
    if {$resistor} {
        set contacts [lsort -real -index 1 $contacts]
        set keys {bottom top}
    } else {
        set contacts [lsort -real -index 0 $contacts]
        set keys {left right}
    }
    if {[llength $contacts] != 2} {error "$name: [llength $contacts] contacts read back, not 2"}
    foreach key $keys box $contacts {
        lassign $box x1 y1 x2 y2
        dict set terminals $key [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
    }
    if {!$resistor} {
        lassign $gate x1 y1 x2 y2
        dict set terminals gate [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
    }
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
# lower strips of a turned one. A resistor keeps bottom and top, and is placed upright.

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
    dict for {key box} $local {
        dict set placed $key [turn_box $orient $box $x $y]
    }
    if {![dict exists $local gate]} {
        if {$orient != 0} {error "$inst: a resistor is placed upright"}
        dict set devices $inst $placed
        return $placed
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
# offsets of 0.235, 0.535 and 0.77 um that the cell scripts use.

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

# ROWS AND SIZES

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

proc row_width {gap args} {
    set width [expr {-$gap}]
    foreach spec $args {
        set width [expr {$width + [width_of $spec] + $gap}]
    }
    return $width
}

# SERIES COLUMNS
# Turned devices one above another, each one's upper strip joined to the next one's lower strip and
# the gate strips joined into one. The lowest strip is the rail side, the highest the output.

proc column_stack {name spec x y {gap 0.4}} {
    set series [expr {[dict exists $spec series] ? [dict get $spec series] : 1}]
    lassign [outline_of $spec 270] ox1 oy1 ox2 oy2
    set insts {}
    for {set i 0} {$i < $series} {incr i} {
        set inst [expr {$series > 1 ? "${name}_$i" : $name}]
        place $inst $spec 270 [expr {$x - $ox1}] [expr {$y - $oy1}]
        set y [expr {$y + $oy2 - $oy1 + $gap}]
        lappend insts $inst
    }
    for {set i 0} {$i < $series - 1} {incr i} {
        set lower [lindex $insts $i]
        set upper [lindex $insts $i+1]
        lassign [terminal $lower S] x1 y1
        lassign [terminal $upper D] - - x2 y2
        rect metal1 $x1 $y1 $x2 $y2
        lassign [terminal $lower G] x1 y1
        lassign [terminal $upper G] - - x2 y2
        rect metal1 $x1 $y1 $x2 $y2
    }
    return $insts
}

proc column_height {spec gap} {
    set series [expr {[dict exists $spec series] ? [dict get $spec series] : 1}]
    lassign [outline_of $spec 270] - y1 - y2
    return [expr {$series * ($y2 - $y1) + ($series - 1) * $gap}]
}

# Dummy column: its lowest strip down to a rail at y, both end strips on to the joined gates. The
# inner joins stay apart, as the schematic's dummies have their inner nodes of their own.
proc cover_column {insts y} {
    set first [lindex $insts 0]
    set last [lindex $insts end]
    lassign [terminal $first G] gx1 gy1 gx2
    lassign [terminal $first D] dx1 dy1 dx2
    rect metal1 [expr {min($gx1, $dx1)}] [expr {min($y, $dy1)}] [expr {max($gx2, $dx2)}] [expr {$gy1 + 0.2}]
    lassign [terminal $last G] gx1 - gx2 gy2
    lassign [terminal $last S] sx1 - sx2 sy2
    rect metal1 [expr {min($gx1, $sx1)}] [expr {$gy2 - 0.2}] [expr {max($gx2, $sx2)}] $sy2
}

# Trunk drawn to at least length about its middle, for a via3 from the level above
proc trunk_pad {net length} {
    lassign [trunk_middle $net] x y
    rect metal3 [expr {$x - 0.2}] [expr {$y - $length / 2.0}] [expr {$x + 0.2}] [expr {$y + $length / 2.0}]
    return [list $x $y]
}

# CELLS IN A TOP LEVEL
# A top cell places the cells that their own scripts drew, from build/CELL/, and reaches their pins
# and trunks through the paint and labels of their .mag files.

# Places a cell with its lower left at x y and returns its box in um
proc place_cell {inst cell x y} {
    global placed
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent 0 0
    lassign [box values] x1 y1 - -
    delete
    set dx [expr {$x - $x1 / 200.0}]
    set dy [expr {$y - $y1 / 200.0}]
    box values 0 0 0 0
    getcell $cell 0 child 0 0 parent [format %.3fum $dx] [format %.3fum $dy]
    identify $inst
    set bbox [lmap value [box values] {expr {$value / 200.0}}]
    select clear
    dict set placed $inst [list $cell $dx $dy]
    return $bbox
}

# Paint and labels of a placed cell's own layout, read from its .mag, in the top cell's um
proc cell_shapes {inst} {
    global placed
    lassign [dict get $placed $inst] cell dx dy
    set rects {}
    set labels {}
    set layer ""
    set channel [open ../$cell/$cell.mag]
    foreach line [split [read $channel] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer [expr {$x1 / 200.0 + $dx}] [expr {$y1 / 200.0 + $dy}] \
                [expr {$x2 / 200.0 + $dx}] [expr {$y2 / 200.0 + $dy}]]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> layer x1 y1 x2 y2 name]} {
            dict set labels $name [list $layer [expr {($x1 + $x2) / 400.0 + $dx}] [expr {($y1 + $y2) / 400.0 + $dy}]]
        }
    }
    close $channel
    return [list $rects $labels]
}

proc cell_pins {inst} {
    return [lindex [cell_shapes $inst] 1]
}

proc pin_at {pins name} {
    if {![dict exists $pins $name]} {error "no pin $name"}
    return [dict get $pins $name]
}

# Whether a placed cell has paint of a layer at a point, and the height range of that rect
proc paint_span {inst layer x y} {
    foreach rect [lindex [cell_shapes $inst] 0] {
        lassign $rect on x1 y1 x2 y2
        if {$on in [dict get {metal1 {metal1 viali via1} metal3 {metal3 via2 via3}} $layer] && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            return [list $y1 $y2]
        }
    }
    error "$inst has no $layer at $x $y"
}

# Height range of the paint at a point together with the paint that continues it up and down at that x.
# Magic splits a trunk into rects at its vias, so one rect may hold only part of it.
proc paint_run {inst layer x y} {
    lassign [paint_span $inst $layer $x $y] low high
    set spans {}
    foreach rect [lindex [cell_shapes $inst] 0] {
        lassign $rect on x1 y1 x2 y2
        if {$on in [dict get {metal1 {metal1 viali via1} metal3 {metal3 via2 via3}} $layer] && $x >= $x1 && $x <= $x2} {
            lappend spans [list $y1 $y2]
        }
    }
    set grown 1
    while {$grown} {
        set grown 0
        foreach span $spans {
            lassign $span y1 y2
            if {$y1 <= $high && $y2 >= $low && ($y1 < $low || $y2 > $high)} {
                set low [expr {min($low, $y1)}]
                set high [expr {max($high, $y2)}]
                set grown 1
            }
        }
    }
    return [list $low $high]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Vias from metal1 up to metal4, the metal3 pad long enough for its minimum area
proc stack_up {x y} {
    via1 $x $y
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via2 $x $y
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.32}] [expr {$x + 0.2}] [expr {$y + 0.32}]
    via3 $x $y
}
