package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow
set scratch [file join $root build tests calibrate]
file delete -force $scratch
file mkdir $scratch
set design_path [file join $root cells wmf_ref design.tcl]
set stand_in [file join $root tests cases calibrate_law.sp]
set bench [file join $root benches wmf_ref dc.sp]

# Runs bin/furrow and returns its exit status and output.
proc furrow_command {args} {
    set status 0
    try {
        set output [exec [info nameofexecutable] [file join $::root bin furrow] {*}$args 2>@1]
    } trap CHILDSTATUS {output details} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    list $status $output
}

# STAND-IN LAW
# calibrate_law.sp gives every output i_16 (R(16) / R(c)) ^ law_g with R(c) = fixed + 31 - c units, so with
# the same ratios and g the law and the stand-in agree exactly.
proc law_ratios {fixed} {
    set ratios {}
    for {set code 0} {$code < 32} {incr code} {
        lappend ratios [expr {($fixed + 31.0 - $code) / ($fixed + 15.0)}]
    }
    return $ratios
}

# The routine on the stand-in, with its parameters overridden: returns the figures, or fails with the log's
# reason.
set serial 0
proc run_routine {params ratios g target {out_of_range fail} {read mean}} {
    global scratch stand_in bench serial
    set dir [file join $scratch [format run%02d [incr serial]]]
    file mkdir $dir
    set overrides [file join $dir params.sp]
    set channel [open $overrides w]
    foreach {name value} $params {
        puts $channel ".param $name=$value"
    }
    close $channel
    set control [furrow::calibrate::control $ratios $g $target 1.5 0 $out_of_range $read]
    set deck [furrow::calibrate::deck "calibration test" "" [list $stand_in $overrides] $bench $control 0]
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set failed [furrow::run::batch [list [list routine $dir {ngspice -b deck.sp -o ngspice.out}]] 1]
    set channel [open [file join $dir ngspice.out] r]
    set log [read $channel]
    close $channel
    set figures [furrow::calibrate::check [furrow::calibrate::figures $log] $log stand-in]
    if {[dict exists $failed routine]} {
        error "ngspice failed: [dict get $failed routine]"
    }
    return $figures
}

# Current at code 16 that puts the target exactly between codes low and low + 1
proc midpoint_current {target fixed low} {
    set ratios [law_ratios $fixed]
    expr {2.0 * $target / (1.0 / [lindex $ratios $low] + 1.0 / [lindex $ratios $low+1])}
}

# NEAREST CODE
test calibrate-midpoint-above {just above the midpoint of codes 14 and 15 the lower code is nearer} -body {
    # A larger I(16) lifts both predictions, so the target sits nearer the lower current of code 14.
    set i_16 [expr {[midpoint_current 100e-9 45 14] * (1 + 1e-4)}]
    set figures [run_routine [list i_16 $i_16] [law_ratios 45] 1.0 100e-9]
    list [expr {int([dict get $figures trim_code])}] \
        [expr {abs([dict get $figures predicted_na] - $i_16 * 1e9 * 60.0 / 62.0) < 1e-3}]
} -result {14 1}

test calibrate-midpoint-below {just below the midpoint of codes 14 and 15 the higher code is nearer} -body {
    set i_16 [expr {[midpoint_current 100e-9 45 14] * (1 - 1e-4)}]
    set figures [run_routine [list i_16 $i_16] [law_ratios 45] 1.0 100e-9]
    list [expr {int([dict get $figures trim_code])}] \
        [expr {abs([dict get $figures predicted_na] - $i_16 * 1e9 * 60.0 / 61.0) < 1e-3}]
} -result {15 1}

test calibrate-midpoint-high-codes {either side of the midpoint of codes 27 and 28, with g of 1.2} -body {
    set ratios [law_ratios 45]
    set g 1.2
    set middle [expr {2.0 * 100e-9 / (pow([lindex $ratios 27], -$g) + pow([lindex $ratios 28], -$g))}]
    set above [run_routine [list i_16 [expr {$middle * 1.0001}] law_g $g] $ratios $g 100e-9]
    set below [run_routine [list i_16 [expr {$middle * 0.9999}] law_g $g] $ratios $g 100e-9]
    list [expr {int([dict get $above trim_code])}] [expr {int([dict get $below trim_code])}] \
        [expr {[dict get $above law_error_pct] < 1e-3}]
} -result {27 28 1}

# OUTPUTS REDUCED TO ONE CURRENT
test calibrate-mean-of-outputs {the current at code 16 is the mean of the four outputs} -body {
    set figures [run_routine {i_16 100n scale_src0 0.94 scale_src1 1.0 scale_snk0 1.02 scale_snk1 1.1} \
        [law_ratios 45] 1.0 100e-9]
    # (0.94 + 1.0 + 1.02 + 1.1) / 4 = 1.015, so 101.5 nA, and code 15 gives 101.5 * 60 / 61 = 99.836 nA.
    list [format %.3f [dict get $figures i_16_na]] [expr {int([dict get $figures trim_code])}] \
        [format %.3f [dict get $figures predicted_na]]
} -result {101.500 15 99.836}

test calibrate-outputs-swapped {the same outputs in the other order give the same current and code} -body {
    set figures [run_routine {i_16 100n scale_src0 1.1 scale_src1 1.02 scale_snk0 1.0 scale_snk1 0.94} \
        [law_ratios 45] 1.0 100e-9]
    list [format %.3f [dict get $figures i_16_na]] [expr {int([dict get $figures trim_code])}]
} -result {101.500 15}

test calibrate-read-one-output {read on isrc0, the current at code 16 is that output's alone} -body {
    set figures [run_routine {i_16 100n scale_src0 0.94 scale_src1 1.0 scale_snk0 1.02 scale_snk1 1.1} \
        [law_ratios 45] 1.0 100e-9 fail isrc0]
    # 94 nA at code 16; code 19 gives 94 * 60 / 57 = 98.947 nA and code 20 gives 94 * 60 / 56 = 100.714 nA.
    list [format %.3f [dict get $figures i_16_na]] [expr {int([dict get $figures trim_code])}]
} -result {94.000 20}

test calibrate-read-other-output {read on isnk1 of the same part, the current is isnk1's} -body {
    set figures [run_routine {i_16 100n scale_src0 0.94 scale_src1 1.0 scale_snk0 1.02 scale_snk1 1.1} \
        [law_ratios 45] 1.0 100e-9 fail isnk1]
    # 110 nA at code 16; code 10 gives 110 * 60 / 66 = 100 nA.
    list [format %.3f [dict get $figures i_16_na]] [expr {int([dict get $figures trim_code])}]
} -result {110.000 10}

test calibrate-read-unknown {a pin that the outputs do not have fails} -body {
    furrow::calibrate::control [law_ratios 45] 1.0 100e-9 1.5 0 fail isrc2
} -returnCodes error -match glob -result {*reads mean or one of isrc0, isrc1, isnk0, isnk1, not isrc2*}

test calibrate-output-option-garbled {--output takes a pin name or mean only} -body {
    lassign [furrow_command calibrate $design_path --output vdd] status output
    list $status [string match "*--output is mean, isrc0, isrc1, isnk0 or isnk1, not vdd*" $output]
} -result {1 1}

# RANGE
test calibrate-needs-code-above {a target past code 31 fails and names the code it needs} -body {
    # R needed 60 * 70 / 100 = 42 units, so c = 76 - 42 = 34.
    run_routine {i_16 70n} [law_ratios 45] 1.0 100e-9
} -returnCodes error -match glob -result {*needs code 34, above 31*}

test calibrate-needs-code-below {a target below code 0 fails and names the code it needs} -body {
    # R needed 60 * 140 / 100 = 84 units, so c = 76 - 84 = -8.
    run_routine {i_16 140n} [law_ratios 45] 1.0 100e-9
} -returnCodes error -match glob -result {*needs code -8, below 0*}

test calibrate-measure-above {for a bench, a target past code 31 is measured at code 31 with the need reported} -body {
    set figures [run_routine {i_16 70n} [law_ratios 45] 1.0 100e-9 measure]
    # Code 31 gives 70 * 60 / 45 = 93.333 nA.
    list [expr {int([dict get $figures trim_code])}] [format %.3f [dict get $figures trim_needed]] \
        [format %.3f [dict get $figures simulated_na]]
} -result {31 34.000 93.333}

test calibrate-measure-below {for a bench, a target below code 0 is measured at code 0} -body {
    set figures [run_routine {i_16 140n} [law_ratios 45] 1.0 100e-9 measure]
    list [expr {int([dict get $figures trim_code])}] [format %.3f [dict get $figures trim_needed]]
} -result {0 -8.000}

test calibrate-measure-no-current {for a bench, no current at code 16 is measured at code 31, past the range} -body {
    # With no current the law asks for R = 0, which is 45 + 31 = 76 units below code 0 on the line: code 76.
    set figures [run_routine {i_16 0} [law_ratios 45] 1.0 100e-9 measure]
    list [expr {int([dict get $figures trim_code])}] [format %.1f [dict get $figures trim_needed]]
} -result {31 76.0}

test calibrate-edge-codes {codes 0 and 31 are picked where the target lies just inside them} -body {
    # Code 0 predicts 126.6 * 60 / 76 = 99.95 nA (code 1: 101.28 nA), code 31 75.1 * 60 / 45 = 100.13 nA
    # (code 30: 97.96 nA).
    set low [run_routine {i_16 126.6n} [law_ratios 45] 1.0 100e-9]
    set high [run_routine {i_16 75.1n} [law_ratios 45] 1.0 100e-9]
    list [expr {int([dict get $low trim_code])}] [expr {int([dict get $high trim_code])}]
} -result {0 31}

test calibrate-command-corner-named {the command names the corner whose target is out of range} -body {
    lassign [furrow_command calibrate $design_path --netlist $stand_in --corner fs --target 60e-9 \
        --run [file join $scratch command_range]] status output
    list $status [string match "*calibration at fs failed*needs code*below 0*" $output]
} -result {1 1}

# MISSING AND GARBLED INPUT
test calibrate-no-current {a netlist whose outputs carry no current fails} -body {
    run_routine {i_16 0} [law_ratios 45] 1.0 100e-9
} -returnCodes error -match glob -result {*no output current at code 16*}

test calibrate-missing-netlist {a netlist that does not exist fails} -body {
    lassign [furrow_command calibrate $design_path --netlist [file join $scratch none.spice] --corner tt \
        --run [file join $scratch command_missing]] status output
    list $status [string match "*none.spice is missing*" $output]
} -result {1 1}

test calibrate-garbled-netlist {a netlist that ngspice cannot read fails} -body {
    lassign [furrow_command calibrate $design_path --netlist [file join $root tests cases extracted_garbled.spice] \
        --corner tt --run [file join $scratch command_garbled]] status output
    list $status [string match "*calibration at tt failed*" $output]
} -result {1 1}

test calibrate-bench-without-trim {a bench that does not drive the trim through Etrim sources fails} -body {
    furrow::calibrate::split_bench [file join $root benches wmf_ref startup.sp]
} -returnCodes error -match glob -result {*drives no trim pin through Etrim4*}

test calibrate-wrong-corner {a corner the kit does not have fails} -body {
    furrow::parse_corner nokit_res_high
} -returnCodes error -match glob -result {*unknown corner nokit_res_high*}

test calibrate-signoff-environment {the signoff form without its environment fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach {name value} $saved {unset ::env($name)}
    lassign [furrow_command calibrate $design_path --signoff $bench] status output
    foreach {name value} $saved {set ::env($name) $value}
    list $status [string match "*needs SIGNOFF_* in the environment*" $output]
} -result {1 1}

test calibrate-signoff-broken-design {as a bench, a design with no operating point falls back to g = 1 and measures} -body {
    # m set to m' leaves the loop with the zero root only, as the fault m_equals_m_prime does.
    set channel [open $design_path r]
    set text [string map {"m 16 m_prime 1" "m 1 m_prime 1"} [read $channel]]
    close $channel
    set broken [file join $scratch broken_design.tcl]
    set channel [open $broken w]
    puts -nonewline $channel $text
    close $channel
    set dir [file join $scratch signoff_broken]
    file mkdir $dir
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts -nonewline $channel [furrow::kit::header [furrow::kit::get sky130] tt nom]
    close $channel
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $stand_in SIGNOFF_DIR $dir \
        SIGNOFF_PROCESS tt SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt]
    lassign [furrow_command calibrate $broken --signoff $bench] status output
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_CORNER} {
        unset ::env($name)
    }
    list $status [string match "*g = 1, since the solver finds no operating point*" $output] \
        [regexp -line {^law_g = 1(\.0+)?(e\+0+)?$} $output] [regexp -line {^i_out_min_na = } $output]
} -result {0 1 1 1}

test calibrate-signoff-measure-off {with --measure off the routine runs on the bench's circuit and the bench's own lines do not} -body {
    set dir [file join $scratch signoff_measure_off]
    file mkdir $dir
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts -nonewline $channel [furrow::kit::header [furrow::kit::get sky130] tt nom]
    close $channel
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $stand_in SIGNOFF_DIR $dir \
        SIGNOFF_PROCESS tt SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt]
    lassign [furrow_command calibrate $design_path --signoff $bench --measure off] status output
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_CORNER} {
        unset ::env($name)
    }
    list $status [regexp -line {^trim_needed = } $output] [regexp -line {^i_out_min_na = } $output]
} -result {0 1 0}

test calibrate-measure-garbled {--measure takes on or off only} -body {
    lassign [furrow_command calibrate $design_path --signoff $bench --measure none] status output
    list $status [string match "*--measure is on or off*" $output]
} -result {1 1}

test calibrate-measure-without-signoff {--measure off outside a signoff run fails} -body {
    lassign [furrow_command calibrate $design_path --measure off] status output
    list $status [string match "*--measure off applies to a --signoff run*" $output]
} -result {1 1}

# TRIMMED BENCH
# benches/wmf_ref/trimmed.sp as signoff runs it, on the stand-in with its parameters set: the part is trimmed
# on isrc0 and all four outputs are measured at that code.
set trimmed_bench [file join $root benches wmf_ref trimmed.sp]
set trimmed_serial 0
proc trimmed_run {params} {
    global scratch stand_in design_path trimmed_bench trimmed_serial
    set dir [file join $scratch [format trimmed%02d [incr trimmed_serial]]]
    file mkdir $dir
    set channel [open $stand_in r]
    set text [read $channel]
    close $channel
    set line [lindex [split $text \n] 0]
    foreach {name value} $params {
        regsub "\\m$name=\\S+" $line "$name=$value" line
    }
    set netlist [file join $dir stand_in.sp]
    set channel [open $netlist w]
    puts -nonewline $channel [join [lreplace [split $text \n] 0 0 $line] \n]
    close $channel
    set header [file join $dir header.spice]
    set channel [open $header w]
    puts -nonewline $channel [furrow::kit::header [furrow::kit::get sky130] tt nom]
    close $channel
    array set ::env [list SIGNOFF_HEADER $header SIGNOFF_NETLIST $netlist SIGNOFF_DIR $dir \
        SIGNOFF_PROCESS tt SIGNOFF_VDD 1.8 SIGNOFF_CORNER tt]
    lassign [furrow_command calibrate $design_path --signoff $trimmed_bench --output isrc0] status output
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_CORNER} {
        unset ::env($name)
    }
    if {$status != 0} {
        error "trimmed bench failed: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

test trimmed-inside {a part trimmed on isrc0 with its other outputs 2% apart stays inside the rows} -body {
    set figures [trimmed_run {i_16 100n scale_snk0 0.98 scale_snk1 1.02}]
    list [expr {int([dict get $figures trim_code])}] [format %.3f [dict get $figures i_out_min_na]] \
        [format %.3f [dict get $figures i_out_max_na]]
} -result {16 98.000 102.000}

test trimmed-just-above {an output 4.1% above the trimmed one reads 104.1 nA, past the 104 nA row} -body {
    set figures [trimmed_run {i_16 100n scale_snk1 1.041}]
    format %.3f [dict get $figures i_out_max_na]
} -result 104.100

test trimmed-just-below-order {an output 4.1% below the trimmed one reads 95.9 nA, in either pin} -body {
    set low_snk [trimmed_run {i_16 100n scale_snk0 0.959}]
    set low_src [trimmed_run {i_16 100n scale_src1 0.959}]
    list [format %.3f [dict get $low_snk i_out_min_na]] [format %.3f [dict get $low_src i_out_min_na]]
} -result {95.900 95.900}

test trimmed-code-above-range {a part that needs a code above 31 is measured at 31 and reads low} -body {
    # Code 31 gives 70 * 60 / 45 = 93.333 nA, below the 96 nA row.
    set figures [trimmed_run {i_16 70n}]
    # The law's ratios and g come from the design's fits and solver, not from the stand-in's law, so the need
    # is only known to lie past 31.5.
    list [expr {int([dict get $figures trim_code])}] [expr {[dict get $figures trim_needed] > 31.5}] \
        [format %.3f [dict get $figures i_out_min_na]]
} -result {31 1 93.333}

test trimmed-code-below-range {a part that needs a code below 0 is measured at 0 and reads high} -body {
    # Code 0 gives 140 * 60 / 76 = 110.526 nA, above the 104 nA row.
    set figures [trimmed_run {i_16 140n}]
    list [expr {int([dict get $figures trim_code])}] [format %.3f [dict get $figures i_out_max_na]]
} -result {0 110.526}

test trimmed-garbled-calibration {a calibration log whose code is no number fails} -body {
    set log "trim_code = nan\ntrim_needed = 16\nlaw_g = 1\ni_16_na = 100\npredicted_na = 100\nsimulated_na = 100\nlaw_error_pct = 0"
    furrow::calibrate::check [furrow::calibrate::figures $log] $log stand-in
} -returnCodes error -match glob -result {*printed no trim_code*}

# FLAT EXTRACTION
# signoff's extracted block is one flat subcircuit with x1/n named x1_n, so the bench's inner probes follow.
proc netlist_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

test calibrate-flat-probes {a netlist of one subcircuit gets the inner probes renamed} -body {
    set flat [netlist_file flat.spice ".subckt wmf_ref vdd vss\nR1 xcore_pg vss 1k\n.ends"]
    set deck [furrow::calibrate::deck "flat" "" [list $flat] $bench "" 0]
    list [string match {*v(xdut.xcore_pg)=*} $deck] [string match {*v(xdut.xcore.pg)*} $deck] \
        [string match {*v(xdut.s)=*} $deck]
} -result {1 0 1}

test calibrate-hierarchical-probes {a netlist of several subcircuits keeps the inner probes} -body {
    set cells [netlist_file cells.spice ".subckt wmf_core vdd vss\n.ends\n.subckt wmf_ref vdd vss\nXcore vdd vss wmf_core\n.ends"]
    set deck [furrow::calibrate::deck "cells" "" [list $cells] $bench "" 0]
    list [string match {*v(xdut.xcore.pg)=*} $deck] [string match {*xcore_pg*} $deck]
} -result {1 0}

test calibrate-flat-probes-depth {every level of a path below xdut is joined, other names are kept} -body {
    furrow::calibrate::flat_probes "v(xdut.xa.xb.n) v(xdut.n) v(out.xa.n) xdut2.xa.n"
} -result {v(xdut.xa_xb_n) v(xdut.n) v(out.xa.n) xdut2.xa.n}

test calibrate-wrong-ratio-count {a trim law with other than 32 ratios fails} -body {
    furrow::calibrate::control [lrange [law_ratios 45] 0 30] 1.0 100e-9 1.5
} -returnCodes error -match glob -result {*needs 32 ratios, not 31*}

# LAW AGAINST A SECOND SIMULATION
# The committed netlists at tt with nominal resistors (code 16) and with high resistors (code 24, two bits
# set): the law's current at the picked code against the simulated one. A swapped bit order or R off by a
# factor of 2 moves the prediction by far more than 1%.
test calibrate-law-against-simulation {predicted and simulated current at the picked code agree within 1%} -body {
    lassign [furrow_command calibrate $design_path --corner tt --corner tt_res_high \
        --run [file join $scratch command_kit]] status output
    set problems {}
    foreach corner {tt tt_res_high} {
        if {![regexp -line "^$corner\\s+(\\S+)\\s+(\\d+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)$" $output -> i_16 code \
                predicted simulated error]} {
            lappend problems "$corner: no row in $output"
            continue
        }
        if {abs($predicted / $simulated - 1) > 0.01} {
            lappend problems "$corner: predicted $predicted nA, simulated $simulated nA at code $code"
        }
        if {$corner eq "tt_res_high" && $code < 20} {
            lappend problems "$corner: code $code, where high resistors need a code well above 16"
        }
    }
    list $status $problems
} -result {0 {}}

test calibrate-exponent {g from the solver lies between 1 and 1.2} -body {
    set design [furrow::solve::load_design $design_path]
    set g [furrow::calibrate::exponent [furrow::fit::load [file join $root fits sky130] tt] $design]
    expr {$g > 1.0 && $g < 1.2}
} -result 1

cleanupTests
