#!/usr/bin/env tclsh
# Fails unless every unit of an extracted wmf_trim has the design's unit length and every unit and dummy of
# trim_r is there.
# usage: tclsh tools/trim_lengths.tcl EXTRACTED_TRIM DESIGN
#
# The resistor model has no head resistance, so a unit drawn 0.5% long moves R by 0.5%, while LVS holds
# the merged lengths to 1% only. A drawn length is a multiple of the 5 nm grid, so 1 nm of tolerance only
# absorbs the printed digits.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tools/trim_lengths.tcl EXTRACTED_TRIM DESIGN"
    exit 2
}
lassign $argv extracted design_path

proc fail {message} {
    puts stderr "trim_lengths: $message"
    exit 1
}

if {![file readable $extracted]} {
    fail "cannot read $extracted"
}
if {[catch {furrow::solve::load_design $design_path} design]} {
    fail $design
}
foreach key {{trim unit type} {trim unit l} {arrays trim_r rows}} {
    if {![dict exists $design {*}$key]} {
        fail "the design has no [join $key .]"
    }
}
set type sky130_fd_pr__[dict get $design trim unit type]
set length [dict get $design trim unit l]
set slots 0
foreach row [dict get $design arrays trim_r rows] {
    incr slots [llength $row]
}

set channel [open $extracted r]
set lines [split [read $channel] \n]
close $channel

set count 0
set wrong {}
foreach line $lines {
    if {![regexp -nocase "^(x\\S*)\\s.*\\s${type}(\\s.*)?$" $line -> name parameters]} continue
    incr count
    if {![regexp {(?:^|\s)l=([-+0-9.eE]+)(?:\s|$)} $parameters -> value] || ![string is double -strict $value]} {
        lappend wrong "$name has no length"
    } elseif {abs($value - $length) > 0.001} {
        lappend wrong "$name has l=$value"
    }
}

if {$count != $slots} {
    lappend wrong "$count units of $type, trim_r has $slots slots"
}
if {[llength $wrong] > 0} {
    fail "[join $wrong {; }] (design length $length)"
}
puts "trim_lengths: $count units of $type, each at l=$length"
