# Benchmark, not a test: times a whole furrow size run of the plain core and
# ngspice DC sweeps of the chosen design, and gives their ratio.
# usage: tclsh tools/size_benchmark.tcl ?SPEC? ?OUTDIR?

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow

set spec_path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join tests cases plain_spec.tcl]}]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build size_benchmark]}]
file delete -force $out
file mkdir $out

# SIZING
set spec [furrow::size::load_spec [file join $root $spec_path]]
set started [clock milliseconds]
set result [furrow::size::search $spec [file join $root fits sky130]]
set sizing [expr {([clock milliseconds] - $started) / 1000.0}]
set design [dict get $result design]
set candidates [llength [furrow::size::candidates $spec]]
set corners [dict get $spec corners]

# NGSPICE SWEEPS OF THE CHOSEN DESIGN
# One launch per corner, one after the other, each loading the kit once.
set netlist [furrow::netlist::plain_core $design $spec_path]
set library [furrow::kit::library [furrow::kit::get sky130]]
set fit [furrow::fit::load [file join $root fits sky130] tt]
set top [furrow::solve::point $fit $design 1.85 [furrow::solve::options $fit $design]]
set started [clock milliseconds]
foreach corner $corners {
    set dir [file join $out $corner]
    file mkdir $dir
    set channel [open [file join $dir corner.lib] w]
    puts $channel ".lib \"$library\" $corner"
    close $channel
    set channel [open [file join $dir core.spice] w]
    puts -nonewline $channel $netlist
    close $channel
    set channel [open [file join $dir nodeset.sp] w]
    puts $channel [format ".nodeset v(pg)=%.4f v(x1.ng)=%.4f v(x1.s)=%.4f" \
        [dict get $top v_pg] [dict get $top v_ng] [dict get $top v_s]]
    close $channel
    file copy -force [file join $root tests cases track_bench.sp] $dir
    set here [pwd]
    cd $dir
    furrow::run::one_thread $dir
    exec ngspice -b track_bench.sp -o ngspice.out
    cd $here
}
set per_sweep [expr {([clock milliseconds] - $started) / 1000.0 / [llength $corners]}]

# The sizer solved every candidate at the nominal corner (its resistor and
# screening) and the chosen one at every corner. ngspice would need at least
# one sweep for each of these.
set sweeps [expr {$candidates + [llength $corners]}]
set estimate [expr {$sweeps * $per_sweep}]
puts [format "furrow size: %.1f s for %d candidates and %d corners" $sizing $candidates [llength $corners]]
puts [format "ngspice: %.2f s per corner sweep of the chosen design, so at least %.0f s for %d sweeps" \
    $per_sweep $estimate $sweeps]
puts [format "ratio of ngspice to furrow size: %.2f" [expr {$estimate / $sizing}]]
