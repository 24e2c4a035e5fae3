package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow
set scratch [file join $root build tests track]
file delete -force $scratch
file mkdir $scratch
set corners {tt ss ff sf fs}

# THE COMPARISON ITSELF
set reference [dict create tt {{1.2 100e-9 0.10} {1.5 101e-9 0.12}} ss {{1.2 99e-9 0.11} {1.5 100e-9 0.13}}]

proc scaled {points corner index factor} {
    set result [dict create]
    dict for {name list} $points {
        if {$name eq $corner} {
            lset list end $index [expr {[lindex $list end $index] * $factor}]
        }
        dict set result $name $list
    }
    return $result
}

test track-equal {equal figures pass with zero error} -body {
    dict get [furrow::track::compare $reference $reference 0.10] i_out error
} -result 0.0

test track-current-high {a current predicted 10.1% high fails, naming the point} -body {
    catch {furrow::track::compare [scaled $reference ss 1 1.101] $reference 0.10} message
    string match "*i_out at ss and V_DD = 1.5 V is off by +10.1%*" $message
} -result 1

test track-current-low {a current predicted 10.1% low fails} -body {
    catch {furrow::track::compare [scaled $reference ss 1 0.899] $reference 0.10} message
    string match "*i_out at ss and V_DD = 1.5 V is off by -10.1%*" $message
} -result 1

test track-s-high {an S predicted 10.1% high fails} -body {
    catch {furrow::track::compare [scaled $reference tt 2 1.101] $reference 0.10} message
    string match "*s at tt and V_DD = 1.5 V is off by +10.1%*" $message
} -result 1

test track-s-low {an S predicted 10.1% low fails} -body {
    catch {furrow::track::compare [scaled $reference tt 2 0.899] $reference 0.10} message
    string match "*s at tt and V_DD = 1.5 V is off by -10.1%*" $message
} -result 1

test track-inside {errors of +9.5% and -9.9% pass, and the larger one is the worst} -body {
    set predicted [scaled [scaled $reference tt 1 1.095] ss 1 0.901]
    set worst [furrow::track::compare $predicted $reference 0.10]
    list [format %.3f [dict get $worst i_out error]] [dict get $worst i_out corner]
} -result {-0.099 ss}

test track-worst-order {of 5% at tt and 7% at ss the worst is ss, and of 7% at tt and 5% at ss it is tt} -body {
    set first [furrow::track::compare [scaled [scaled $reference tt 1 1.05] ss 1 1.07] $reference 0.10]
    set second [furrow::track::compare [scaled [scaled $reference tt 1 1.07] ss 1 1.05] $reference 0.10]
    list [dict get $first i_out corner] [dict get $second i_out corner]
} -result {ss tt}

test track-missing-corner {a corner with no ngspice points fails} -body {
    catch {furrow::track::compare $reference [dict remove $reference ss] 0.10} message
    string match "*no ngspice points at ss*" $message
} -result 1

test track-short-list {a corner with fewer measured points fails} -body {
    set short [dict replace $reference ss [lrange [dict get $reference ss] 0 0]]
    catch {furrow::track::compare $reference $short 0.10} message
    string match "*2 predicted and 1 measured*" $message
} -result 1

test track-garbled {a figure that is not a number fails} -body {
    set garbled [dict replace $reference tt {{1.2 nan 0.10} {1.5 101e-9 0.12}}]
    catch {furrow::track::compare $reference $garbled 0.10} message
    string match "*not a number*" $message
} -result 1

# TRACKING PROOF
# The plain core of tests/cases/plain_sized, sized by furrow size, against an
# ngspice sweep of its netlist from furrow netlist, at every corner.
set design [furrow::solve::load_design [file join $root tests cases plain_sized design.tcl]]
set library [furrow::kit::library [furrow::kit::get sky130]]
set predicted [dict create]
set jobs {}
foreach corner $corners {
    set fit [furrow::fit::load [file join $root fits sky130] $corner]
    set options [furrow::solve::options $fit $design]
    set points [furrow::solve::sweep $fit $design 1.2 1.8 0.1 $options near]
    dict set predicted $corner [lmap point $points {list [dict get $point vdd] [dict get $point i_out] [dict get $point s]}]
    set top [furrow::solve::point $fit $design 1.85 $options]

    set dir [file join $scratch $corner]
    file mkdir $dir
    set channel [open [file join $dir corner.lib] w]
    puts $channel ".lib \"$library\" $corner"
    close $channel
    set channel [open [file join $dir nodeset.sp] w]
    puts $channel [format ".nodeset v(pg)=%.4f v(x1.ng)=%.4f v(x1.s)=%.4f" \
        [dict get $top v_pg] [dict get $top v_ng] [dict get $top v_s]]
    close $channel
    file copy -force [file join $root tests cases plain_sized plain_core.spice] [file join $dir core.spice]
    file copy -force [file join $root tests cases track_bench.sp] $dir
    lappend jobs [list $corner $dir {ngspice -b track_bench.sp -o ngspice.out}]
}
set failures [furrow::run::batch $jobs [furrow::cpu_count]]

# I_OUT at 1.2 to 1.8 V and S by the same 5 mV central difference as the solver
proc measured_points {dir} {
    set rows [furrow::fit::read_table [file join $dir track.dat] {v-sweep i(vprobe)} "tracking bench"]
    set currents [dict create]
    foreach row $rows {
        dict set currents [format %.3f [lindex $row 0]] [lindex $row 1]
    }
    set points {}
    foreach vdd {1.2 1.3 1.4 1.5 1.6 1.7 1.8} {
        set key [format %.3f $vdd]
        set up [format %.3f [expr {$vdd + 0.005}]]
        set down [format %.3f [expr {$vdd - 0.005}]]
        foreach name [list $key $up $down] {
            if {![dict exists $currents $name]} {
                error "tracking bench: no point at $name V in $dir"
            }
        }
        set current [dict get $currents $key]
        set s [expr {$vdd / $current * ([dict get $currents $up] - [dict get $currents $down]) / 0.01}]
        lappend points [list $vdd $current $s]
    }
    return $points
}

test track-proof {the sized plain core's I_OUT and S track ngspice within 10% from 1.2 to 1.8 V at every corner} -body {
    set measured [dict create]
    foreach corner $corners {
        dict set measured $corner [measured_points [file join $scratch $corner]]
    }
    set worst [furrow::track::compare $predicted $measured 0.10]
    set channel [open [file join $scratch worst.txt] w]
    puts $channel $worst
    close $channel
    list $failures [expr {abs([dict get $worst i_out error]) < 0.10}]
} -result {{} 1}

# THE SAME COMPARISON ON WMF_REF
# A figure, not a gate: the solver's core current against the isrc0 copy of
# the schematic at code 16. The copy's S includes the bank mirror, so only the
# current is comparable.
set reference_design [furrow::solve::load_design [file join $root cells wmf_ref design.tcl]]
set reference_predicted [dict create]
set jobs {}
set cells_text ""
foreach cell {wmf_core wmf_trim wmf_sink wmf_ref} {
    set channel [open [file join $root cells $cell $cell.spice] r]
    append cells_text [read $channel]
    close $channel
}
foreach corner $corners {
    set fit [furrow::fit::load [file join $root fits sky130] $corner]
    set options [furrow::solve::options $fit $reference_design]
    set points [furrow::solve::sweep $fit $reference_design 1.2 1.8 0.1 $options near]
    dict set reference_predicted $corner [lmap point $points {list [dict get $point vdd] [dict get $point i_out] [dict get $point s]}]
    set dir [file join $scratch wmf_ref $corner]
    file mkdir $dir
    set channel [open [file join $dir corner.lib] w]
    puts $channel ".lib \"$library\" $corner"
    close $channel
    set channel [open [file join $dir cells.sp] w]
    puts $channel $cells_text
    close $channel
    file copy -force [file join $root tests cases track_wmf_ref.sp] $dir
    lappend jobs [list $corner $dir {ngspice -b track_wmf_ref.sp -o ngspice.out}]
}
set reference_failures [furrow::run::batch $jobs [furrow::cpu_count]]

test track-wmf-ref-figure {the solver's core current against wmf_ref's isrc0 at every corner, printed} -body {
    set measured [dict create]
    foreach corner $corners {
        set rows [furrow::fit::read_table [file join $scratch wmf_ref $corner track.dat] {v-sweep iout} "wmf_ref tracking"]
        set currents [dict create]
        foreach row $rows {
            dict set currents [format %.3f [lindex $row 0]] [lindex $row 1]
        }
        set points {}
        foreach point [dict get $reference_predicted $corner] {
            set vdd [lindex $point 0]
            lappend points [list $vdd [dict get $currents [format %.3f $vdd]] [lindex $point 2]]
        }
        dict set measured $corner $points
    }
    # S is compared with itself here, so that only the current sets the worst error
    set worst [furrow::track::compare $reference_predicted $measured 1.0]
    set line [format "wmf_ref: worst core current error %+.2f%% at %s and %s V over 1.2 to 1.8 V and five corners" \
        [expr {100.0 * [dict get $worst i_out error]}] [dict get $worst i_out corner] [dict get $worst i_out vdd]]
    puts $line
    set channel [open [file join $scratch wmf_ref.txt] w]
    puts $channel $line
    close $channel
    list $reference_failures [dict size $measured]
} -result {{} 5}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
