# Solver job of the tracking figure in tests/track.test, one per core and corner so that the solves run in
# parallel. Writes the predicted figures and what the core's ngspice run reads into DIR.
# usage: tclsh tests/track_solve.tcl DESIGN CORNER DIR
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh tests/track_solve.tcl DESIGN CORNER DIR"
    exit 2
}
lassign $argv path corner dir
set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow

# A core that does not solve ends the job with the solver's message as its last line
if {[catch {
    set design [furrow::solve::load_design $path]
    set fit [furrow::fit::load [file join $root fits sky130] $corner]
    set options [furrow::solve::options $fit $design]
    set points [furrow::solve::sweep $fit $design 1.2 1.8 0.1 $options near]
    set top [furrow::solve::point_near $fit $design 1.85 $options [dict get [lindex $points end] i_out]]
} message]} {
    puts stderr $message
    exit 1
}

file mkdir $dir
set channel [open [file join $dir predicted.tcl] w]
puts $channel "# Written by tests/track_solve.tcl from $path at $corner."
puts $channel [list set predicted [dict create corner $corner \
    points [lmap point $points {list [dict get $point vdd] [dict get $point i_out] [dict get $point s]}]]]
close $channel

set channel [open [file join $dir corner.lib] w]
puts -nonewline $channel [furrow::kit::header [furrow::kit::get sky130] $corner nom]
close $channel
set channel [open [file join $dir nodeset.sp] w]
puts $channel [format ".nodeset v(pg)=%.4f v(x1.ng)=%.4f v(x1.s)=%.4f" \
    [dict get $top v_pg] [dict get $top v_ng] [dict get $top v_s]]
close $channel
furrow::netlist::write $design $path [file join $dir core.spice]
file copy -force [file join $root tests cases track_bench.sp] $dir
