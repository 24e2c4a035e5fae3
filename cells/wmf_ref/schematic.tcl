#!/usr/bin/env tclsh
# Writes the wmf_ref schematic cells from design.tcl.
# usage: tclsh cells/wmf_ref/schematic.tcl ?DESIGN? ?OUTDIR?

set here [file dirname [file normalize [info script]]]
set design_file [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $here design.tcl]}]
set design_name [expr {[llength $argv] > 0 ? [lindex $argv 0] : "cells/wmf_ref/design.tcl"}]
set out_dir [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file normalize [file join $here ..]]}]

if {![file readable $design_file]} {
    puts stderr "schematic: cannot read $design_file"
    exit 1
}
if {[catch {source $design_file} message]} {
    puts stderr "schematic: $design_file: $message"
    exit 1
}

proc need {dict args} {
    if {![dict exists $dict {*}$args]} {
        puts stderr "schematic: design has no [join $args .]"
        exit 1
    }
    return [dict get $dict {*}$args]
}

# One device, or a series stack of equal devices
proc device {name drain gate source bulk spec} {
    set type [need $spec type]
    set w [need $spec w]
    set l [need $spec l]
    set series [expr {[dict exists $spec series] ? [dict get $spec series] : 1}]
    set lines {}
    set node $source
    for {set i 0} {$i < $series} {incr i} {
        set top [expr {$i == $series - 1 ? $drain : "${name}_s$i"}]
        set suffix [expr {$series > 1 ? "_$i" : ""}]
        lappend lines "X$name$suffix $top $gate $node $bulk sky130_fd_pr__$type w=$w l=$l"
        set node $top
    }
    return $lines
}

proc dummy {name rail spec} {
    return [device $name $rail $rail $rail $rail $spec]
}

# Dummy slots of an array: the ring around it and the D slots inside
proc dummy_count {array} {
    set rows [need $array rows]
    set count [expr {2 * ([llength $rows] + [llength [lindex $rows 0]]) + 4}]
    foreach row $rows {
        foreach slot $row {
            if {$slot eq "D"} {incr count}
        }
    }
    return $count
}

proc slot_count {array group} {
    set count 0
    foreach row [need $array rows] {
        foreach slot $row {
            if {$slot eq $group} {incr count}
        }
    }
    return $count
}

proc write_cell {path header ports lines} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out "* Written by cells/wmf_ref/schematic.tcl from $::design_name. $header"
    puts $out ".subckt [file rootname [file tail $path]] $ports"
    foreach line $lines {puts $out $line}
    puts $out ".ends"
    close $out
}

set arrays [need $design arrays]
set nunit [need $design nmos_unit]
set punit [need $design pmos_unit]
set sunit [need $design sink_unit]
set cn [need $design cascode_n]
set cp [need $design cascode_p]
set bias [need $design bias]
set startup [need $design startup]
set core_array [need $arrays core_n]
set mirror_array [need $arrays mirror_p]
set sink_array [need $arrays sink_n]

if {[slot_count $core_array M1] != 1 || [slot_count $core_array M2] != [need $design m]} {
    puts stderr "schematic: core_n must hold one M1 and m = [need $design m] M2 units"
    exit 1
}
foreach {group count} [need $design pmos_groups] {
    if {[slot_count $mirror_array $group] != $count} {
        puts stderr "schematic: mirror_p holds [slot_count $mirror_array $group] $group units, pmos_groups says $count"
        exit 1
    }
}
foreach {group count} [need $design sink_groups] {
    if {[slot_count $sink_array $group] != $count} {
        puts stderr "schematic: sink_n holds [slot_count $sink_array $group] $group units, sink_groups says $count"
        exit 1
    }
}

# WMF_CORE
set core {}
lappend core {*}[device M1 ng ng vss vss $nunit]
for {set i 0} {$i < [need $design m]} {incr i} {
    lappend core {*}[device M2_$i x ng s vss $nunit]
}
for {set i 0} {$i < [dummy_count $core_array]} {incr i} {
    lappend core {*}[dummy MD_$i vss $nunit]
}
lappend core {*}[device M2C pg vc x vss $cn]
lappend core {*}[dummy MCD_0 vss $cn] {*}[dummy MCD_1 vss $cn]

set drains {P1 y1 P2 y2 PS0 ys0 PS1 ys1 PF yf}
foreach {group count} [need $design pmos_groups] {
    for {set i 0} {$i < $count} {incr i} {
        lappend core {*}[device ${group}_$i [dict get $drains $group] pg vdd vdd $punit]
    }
}
for {set i 0} {$i < [dummy_count $mirror_array]} {incr i} {
    lappend core {*}[dummy PD_$i vdd $punit]
}
lappend core {*}[device P1C pg pc y1 vdd $cp]
lappend core {*}[device P2C ng pc y2 vdd $cp]
lappend core {*}[device PS0C isrc0 pc ys0 vdd $cp]
lappend core {*}[device PS1C isrc1 pc ys1 vdd $cp]
lappend core {*}[device PFC nd pc yf vdd $cp]

lappend core {*}[device PVC vc pg vdd vdd [dict get $bias pvc]]
lappend core {*}[device NB2 vc vc nb1 vss [dict get $bias nb2]]
lappend core {*}[device NB1 nb1 nb1 vss vss [dict get $bias nb1]]
lappend core {*}[device NPC pc nb1 vss vss [dict get $bias npc]]
lappend core {*}[device PB pc pc vdd vdd [dict get $bias pb]]

lappend core {*}[device PJ j jb vdd vdd [dict get $startup pj]]
lappend core {*}[device NS j ng vss vss [dict get $startup ns]]
lappend core {*}[device PINV jb j vdd vdd [dict get $startup pinv]]
lappend core {*}[device NINV jb j vss vss [dict get $startup ninv]]
lappend core {*}[device CJB vss jb vss vss [dict get $startup cjb]]
lappend core {*}[device NSU pg j vss vss [dict get $startup nsu]]

write_cell [file join $out_dir wmf_core wmf_core.spice] "Core, cascode bias and start-up." \
    "vdd vss s nd vc isrc0 isrc1" $core

# WMF_SINK
set sink {}
set drains {ND xd NS0 x0 NS1 x1}
foreach {group count} [need $design sink_groups] {
    for {set i 0} {$i < $count} {incr i} {
        lappend sink {*}[device ${group}_$i [dict get $drains $group] nd vss vss $sunit]
    }
}
for {set i 0} {$i < [dummy_count $sink_array]} {incr i} {
    lappend sink {*}[dummy SD_$i vss $sunit]
}
lappend sink {*}[device NDC nd vc xd vss $cn]
lappend sink {*}[device NS0C isnk0 vc x0 vss $cn]
lappend sink {*}[device NS1C isnk1 vc x1 vss $cn]
write_cell [file join $out_dir wmf_sink wmf_sink.spice] "Sink bank." "vss nd vc isnk0 isnk1" $sink

# WMF_TRIM
# Fixed units from s down, then segments of 16, 8, 4, 2 and 1 units to vss.
set trim [need $design trim]
set unit [need $trim unit]
set runit "sky130_fd_pr__[need $unit type] l=[need $unit l]"
set bits [need $trim bits]
set lines {}
set node s
set index 0
for {set i 0} {$i < [need $trim fixed]} {incr i} {
    lappend lines "XRF_$i $node r$index vss $runit"
    set node r$index
    incr index
}
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
    set top $node
    set count [expr {1 << $bit}]
    for {set i 0} {$i < $count} {incr i} {
        set next [expr {$bit == 0 && $i == $count - 1 ? "vss" : "r$index"}]
        lappend lines "XRT${bit}_$i $node $next vss $runit"
        set node $next
        incr index
    }
    lappend lines {*}[device NSW$bit $top trim$bit $node vss [need $trim switch]]
}
lappend lines "XRD_0 vss vss vss $runit" "XRD_1 vss vss vss $runit"
set trim_ports "s vss"
for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {lappend trim_ports trim$bit}
write_cell [file join $out_dir wmf_trim wmf_trim.spice] "Resistor and trim." $trim_ports $lines

# WMF_REF
set top [list \
    "Xcore vdd vss s nd vc isrc0 isrc1 wmf_core" \
    "Xtrim s vss [lrange $trim_ports 2 end] wmf_trim" \
    "Xsink vss nd vc isnk0 isnk1 wmf_sink"]
write_cell [file join $out_dir wmf_ref wmf_ref.spice] "Top level." \
    "vdd vss [lrange $trim_ports 2 end] isrc0 isrc1 isnk0 isnk1" $top
