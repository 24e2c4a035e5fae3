# Benchmark, not a test: times furrow size on a plain spec and a batched ngspice run of the same predictions.
# usage: tclsh tools/size_benchmark.tcl ?--library lean|full? ?SPEC? ?OUTDIR?

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow

set library lean
if {[lindex $argv 0] eq "--library"} {
    set library [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {$library ni {lean full}} {
    puts stderr "usage: tclsh tools/size_benchmark.tcl ?--library lean|full? ?SPEC? ?OUTDIR?"
    exit 2
}
set spec_path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join tests cases plain_spec.tcl]}]
set out [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build size_benchmark]}]
file delete -force $out
file mkdir $out
set spec [furrow::size::load_spec [file join $root $spec_path]]
set kit [furrow::kit::get sky130]
set corners [dict get $spec corners]
set nominal [dict get $spec nominal corner]
set target [dict get $spec target]
set lengths {50 100 200 400 800}   ;# um of resistor in the R search
set candidates [furrow::size::candidates $spec]
foreach design $candidates {
    if {![dict exists $design resistor]} {
        error "size benchmark: $spec_path is not a plain spec (its candidates have no resistor)"
    }
}

# SIZING
set started [clock milliseconds]
exec [info nameofexecutable] [file join $root bin furrow] size [file join $root $spec_path] --out [file join $out furrow]
set sizing [expr {([clock milliseconds] - $started) / 1000.0}]

# BATCHED NGSPICE
# Every candidate core is one subcircuit of the deck with its own probe
# source in the pg branch. The R search runs an operating point at the
# nominal corner at five resistor lengths (the parameter rl, changed between
# the operating points), then one launch per corner sweeps every candidate at
# the length so found.
proc models {corner} {
    if {$::library eq "lean"} {
        return [furrow::kit::header $::kit $corner nom]
    }
    return ".lib \"[furrow::kit::library $::kit]\" $corner\n"
}

# A core with its units as one instance each with m=, which is exact for an
# operating point without mismatch. ngspice's setup time grows with the
# square of the instance count, so repeated units would price ngspice at
# several times its cost. Every core gets the same nodeset near a running
# WMF core.
proc core_lines {name design length vdd} {
    set n_unit [dict get $design nmos_unit]
    set p_unit [dict get $design pmos_unit]
    set resistor [dict get $design resistor]
    set device {apply {{name drain gate source bulk unit count} {
        format "X%s %s %s %s %s sky130_fd_pr__%s w=%s l=%s m=%d" $name $drain $gate $source $bulk \
            [dict get $unit type] [dict get $unit w] [dict get $unit l] $count
    }}}
    return [list ".subckt $name vdd vss pg pgd" \
        [{*}$device M1 ng ng vss vss $n_unit 1] \
        [{*}$device M2 pg ng s vss $n_unit [dict get $design m]] \
        [format "XR s vss vss sky130_fd_pr__%s_%s l=%s" [dict get $resistor type] \
            [string map {. p} [format %.2f [dict get $resistor w]]] $length] \
        [{*}$device P1 pgd pg vdd vdd $p_unit [dict get $design m_prime]] \
        [{*}$device P2 ng pg vdd vdd $p_unit 1] \
        ".ends $name" "V$name pgd_$name pg_$name 0" "X$name vdd 0 pg_$name pgd_$name $name" \
        [format ".nodeset v(pg_%s)=%.3f v(x%s.ng)=0.45 v(x%s.s)=0.07" $name [expr {$vdd - 0.6}] $name $name]]
}

proc launch {dir title corner lines vdd control} {
    file mkdir $dir
    set deck [list $title [models $corner]]
    lappend deck {*}$lines "Vdd vdd 0 $vdd" ".control" "set wr_singlescale" "set wr_vecnames" {*}$control ".endc" ".end"
    set channel [open [file join $dir deck.sp] w]
    puts $channel [join $deck \n]
    close $channel
    furrow::run::one_thread $dir
    set here [pwd]
    cd $dir
    exec ngspice -b deck.sp -o ngspice.out
    cd $here
}

# Rows of a wrdata file, each without its first column (the scale)
proc table {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [lmap line [lrange $lines 1 end] {lrange [regexp -all -inline {\S+} $line] 1 end}]
}

set started [clock milliseconds]
set lines [list [format ".param rl=%g" [lindex $lengths 0]]]
set probes {}
foreach design $candidates index [lsearch -all $candidates *] {
    lappend lines {*}[core_lines c$index $design "{rl}" [dict get $spec nominal vdd]]
    lappend probes "i(vc$index)"
}
set control {}
foreach length $lengths {
    lappend control "alterparam rl=$length" reset op "wrdata search_$length.dat [join $probes]"
}
launch [file join $out search] "benchmark: R search of every candidate at $nominal" $nominal $lines \
    [dict get $spec nominal vdd] $control
set currents [lmap length $lengths {lindex [table [file join $out search search_$length.dat]] 0}]

# Resistor length for the target current, linear in ln L against ln I between the two lengths around it
set sized {}
foreach design $candidates index [lsearch -all $candidates *] {
    set found ""
    foreach position {0 1 2 3} {
        set high [expr {abs([lindex $currents $position $index])}]
        set low [expr {abs([lindex $currents $position+1 $index])}]
        if {$high >= $target && $low < $target && $low > 0.0} {
            set fraction [expr {log($high / $target) / log($high / $low)}]
            set found [expr {[lindex $lengths $position] * ([lindex $lengths $position+1] / double([lindex $lengths $position])) ** $fraction}]
            break
        }
    }
    if {$found ne ""} {
        lappend sized [list $index $design [format %.3f $found]]
    }
}
if {[llength $sized] == 0} {
    error "size benchmark: no candidate brackets [format %.3g $target] A between [lindex $lengths 0] and [lindex $lengths end] um"
}
set search [expr {([clock milliseconds] - $started) / 1000.0}]

# Supply sweeps: I_OUT at 1.2 to 1.8 V and S by the sizer's 5 mV central difference
lassign [dict get $spec vdd] from to step
set figures [dict create]
foreach corner $corners {
    set lines {}
    set probes {}
    foreach entry $sized {
        lassign $entry index design length
        lappend lines {*}[core_lines c$index $design $length [expr {$to + 0.05}]]
        lappend probes "i(vc$index)"
    }
    # From the top down, so that every point starts from the running cores above it
    launch [file join $out $corner] "benchmark: every candidate over supply at $corner" $corner $lines \
        [expr {$to + 0.05}] [list "dc Vdd [expr {$to + 0.05}] [expr {$from - 0.05}] -0.005" \
        "wrdata sweep.dat v(vdd) [join $probes]"]
    set by_supply [dict create]
    foreach row [table [file join $out $corner sweep.dat]] {
        dict set by_supply [format %.3f [lindex $row 0]] [lrange $row 1 end]
    }
    foreach entry $sized column [lsearch -all $sized *] {
        set index [lindex $entry 0]
        set points {}
        for {set vdd $from} {$vdd <= $to + 1e-9} {set vdd [expr {$vdd + $step}]} {
            set here [expr {abs([lindex [dict get $by_supply [format %.3f $vdd]] $column])}]
            set up [expr {abs([lindex [dict get $by_supply [format %.3f [expr {$vdd + 0.005}]]] $column])}]
            set down [expr {abs([lindex [dict get $by_supply [format %.3f [expr {$vdd - 0.005}]]] $column])}]
            lappend points [list $here [expr {$vdd / $here * ($up - $down) / 0.01}]]
        }
        dict set figures $corner $index $points
    }
}
set ngspice [expr {([clock milliseconds] - $started) / 1000.0}]

set running 0
dict for {corner entries} $figures {
    dict for {index points} $entries {
        if {[tcl::mathfunc::min {*}[lmap point $points {lindex $point 0}]] > 0.5 * $target} {
            incr running
        }
    }
}
set header [expr {$library eq "lean" ? "furrow::kit::header (the corner's section without the legacy includes)" : ".lib of [furrow::kit::library $kit]"}]
puts [format "furrow size %s: %.1f s for %d candidates" $spec_path $sizing [llength $candidates]]
puts [format "ngspice, models from %s, one thread per launch:" $header]
puts [format "  R search at %s: %d candidates at %d lengths in one launch, %.1f s; %d candidates bracket %.3g A" \
    $nominal [llength $candidates] [llength $lengths] $search [llength $sized] $target]
puts [format "  supply sweeps: %d launches of %d candidates each, %.1f s; %d of %d sweeps run above half the target" \
    [llength $corners] [llength $sized] [expr {$ngspice - $search}] $running [expr {[llength $corners] * [llength $sized]}]]
puts [format "  in all %.1f s" $ngspice]
puts [format "ratio of ngspice to furrow size: %.2f" [expr {$ngspice / $sizing}]]
