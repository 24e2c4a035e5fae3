package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests tools]
file delete -force $scratch
file mkdir $scratch

# TRIM LENGTHS
set lengths_tool [file join $root tools trim_lengths.tcl]
set design [file join $root cells wmf_ref design.tcl]
# The cases take the unit length and slot count of the committed design, so that they follow a re-sizing
set unit_l [apply {{path} { source $path; dict get $design trim unit l }} $design]
set slots [apply {{path} { source $path; llength [concat {*}[dict get $design arrays trim_r rows]] }} $design]
proc unit_length {delta} { format %.4f [expr {$::unit_l + $delta}] }

proc trim_lengths {args} {
    set status 0
    try {
        set output [exec [info nameofexecutable] $::lengths_tool {*}$args 2>@1]
    } trap CHILDSTATUS {output details} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    list $status $output
}

# An extracted trim with a unit in every slot of trim_r at the design length, except the changes given as index
# and line tail
proc trim_netlist {name changes} {
    set lines [list "* stand-in" ".subckt wmf_trim s vss trim4 trim3 trim2 trim1 trim0"]
    for {set i 0} {$i < $::slots} {incr i} {
        set tail "l=$::unit_l"
        if {[dict exists $changes $i]} {
            set tail [dict get $changes $i]
        }
        if {$tail ne "drop"} {
            lappend lines "X$i a$i b$i VSUBS sky130_fd_pr__res_xhigh_po_0p69 $tail"
        }
    }
    lappend lines "X$::slots r44 trim4 r60 VSUBS sky130_fd_pr__nfet_01v8 w=8 l=0.15" ".ends"
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test trim-lengths-exact {a unit in every slot at the design length passes} -body {
    lassign [trim_lengths [trim_netlist exact {}] $design] status output
    list $status [string match "*$slots units*l=$unit_l*" $output]
} -result {0 1}

test trim-lengths-inside {a unit 0.9 nm long passes} -body {
    lindex [trim_lengths [trim_netlist inside [list 5 l=[unit_length 0.0009]]] $design] 0
} -result 0

test trim-lengths-long {a unit 1.1 nm long fails, named} -body {
    lassign [trim_lengths [trim_netlist long [list 5 l=[unit_length 0.0011]]] $design] status output
    list $status [string match "*X5 has l=[unit_length 0.0011]*" $output]
} -result {1 1}

test trim-lengths-short {a unit 1.1 nm short fails, named} -body {
    lassign [trim_lengths [trim_netlist short [list 70 l=[unit_length -0.0011]]] $design] status output
    list $status [string match "*X70 has l=[unit_length -0.0011]*" $output]
} -result {1 1}

test trim-lengths-missing-unit {one unit fewer than the slots fails} -body {
    lassign [trim_lengths [trim_netlist missing {12 drop}] $design] status output
    list $status [string match "*[expr {$slots - 1}] units*$slots slots*" $output]
} -result {1 1}

test trim-lengths-extra-unit {one unit more than the slots fails} -body {
    set path [trim_netlist extra {}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [string map [list ".ends" "Xextra a b VSUBS sky130_fd_pr__res_xhigh_po_0p69 l=$unit_l\n.ends"] $text]
    close $channel
    lassign [trim_lengths $path $design] status output
    list $status [string match "*[expr {$slots + 1}] units*$slots slots*" $output]
} -result {1 1}

test trim-lengths-other-width {a unit of another width is not a unit, so the count fails} -body {
    set path [trim_netlist width {}]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts $channel [regsub {X3 (\S+ \S+ \S+) sky130_fd_pr__res_xhigh_po_0p69} $text {X3 \1 sky130_fd_pr__res_xhigh_po_0p35}]
    close $channel
    lassign [trim_lengths $path $design] status output
    list $status [string match "*[expr {$slots - 1}] units*" $output]
} -result {1 1}

test trim-lengths-garbled {a unit without a length fails} -body {
    lassign [trim_lengths [trim_netlist garbled {40 w=0.69}] $design] status output
    list $status [string match {*X40 has no length*} $output]
} -result {1 1}

test trim-lengths-garbled-value {a unit with a length that is no number fails} -body {
    lassign [trim_lengths [trim_netlist garbled_value {40 l=4.6x8}] $design] status output
    list $status [string match {*X40 has no length*} $output]
} -result {1 1}

test trim-lengths-missing-netlist {a missing netlist fails} -body {
    lassign [trim_lengths [file join $scratch none.spice] $design] status output
    list $status [string match {*cannot read*} $output]
} -result {1 1}

test trim-lengths-missing-design {a missing design fails} -body {
    lassign [trim_lengths [trim_netlist exact {}] [file join $scratch none.tcl]] status output
    list $status [string match {*design file*missing*} $output]
} -result {1 1}

test trim-lengths-no-arguments {no arguments fails with the usage} -body {
    lassign [trim_lengths] status output
    list $status [string match usage* $output]
} -result {2 1}

# CI BUDGET
set budget_tool [file join $root tools ci_budget.tcl]
proc ci_budget {stages {report ""}} {
    set path [file join $::scratch stages_[incr ::budget_serial]]
    set channel [open $path w]
    puts -nonewline $channel $stages
    close $channel
    set arguments [list $path]
    if {$report ne ""} {
        set report_path [file join $::scratch report_$::budget_serial.json]
        set channel [open $report_path w]
        puts -nonewline $channel $report
        close $channel
        lappend arguments $report_path
    } else {
        lappend arguments [file join $::scratch no_report.json]
    }
    set status 0
    try {
        set output [exec [info nameofexecutable] $::budget_tool {*}$arguments 2>@1]
    } trap CHILDSTATUS {output details} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    list $status $output
}
set budget_serial 0
set good_stages "stage build: 20 s, exit 0\nstage bench_tests: 300 s, exit 0\nstage trim_lengths: 2 s, exit 0\nstage layout_check_wmf_core: 3 s, exit 0\nstage signoff_wmf_ref: 1100 s, exit 0\n"
set good_report {{"name": "wmf_ref", "verdict": "PASS", "checks": {"spec": {"seconds": 700.2}, "faults": {"seconds": 380.5}}}}

test ci-budget-inside {stages at or under their budget print no mark, and the rows add their stages} -body {
    lassign [ci_budget $good_stages $good_report] status output
    list $status [string match "*OVER*" $output] [regexp {netlists, layouts, layout check\s+25 s\s+60 s} $output] \
        [regexp {spec\s+700 s} $output] [string match "*sign-off of wtv_ref*not run*" $output]
} -result {0 0 1 1 1}

test ci-budget-just-over {a bench-test stage 1 s over its 300 s is marked} -body {
    lassign [ci_budget [string map {"bench_tests: 300 s" "bench_tests: 301 s"} $good_stages] $good_report] status output
    list $status [regexp {unit tests, proofs, bench tests\s+301 s\s+300 s\s+bench_tests  OVER BUDGET} $output]
} -result {0 1}

test ci-budget-row-sum {two layout stages that together pass 60 s mark their row} -body {
    set stages "stage build: 30 s, exit 0\nstage layout_check_wmf_core: 31 s, exit 0\n"
    lassign [ci_budget $stages $good_report] status output
    regexp {netlists, layouts, layout check\s+61 s\s+60 s\s+build layout_check_wmf_core  OVER BUDGET} $output
} -result 1

test ci-budget-missing {a missing stage file fails} -body {
    set status 0
    try {
        exec [info nameofexecutable] $budget_tool [file join $scratch no_stages] 2>@1
    } trap CHILDSTATUS {output details} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    set status
} -result 1

test ci-budget-garbled {a stage line that cannot be read fails} -body {
    lassign [ci_budget "stage bench_tests: about 5 min, exit 0\n" $good_report] status output
    list $status [string match "*cannot read*" $output]
} -result {1 1}

test ci-budget-unknown-stage {a stage that belongs to no row fails} -body {
    lassign [ci_budget "stage coffee: 5 s, exit 0\n" $good_report] status output
    list $status [string match "*stage coffee belongs to no row*" $output]
} -result {1 1}

test ci-budget-no-report {a missing signoff report fails} -body {
    lindex [ci_budget $good_stages] 0
} -result 1

test ci-budget-garbled-report {a report that is no JSON fails} -body {
    lassign [ci_budget $good_stages "checks: spec 700"] status output
    list $status [string match "*is no JSON report*" $output]
} -result {1 1}

test ci-budget-check-without-time {a report check without its time fails} -body {
    lassign [ci_budget $good_stages {{"name": "wmf_ref", "verdict": "PASS", "checks": {"spec": {}}}}] status output
    list $status [string match "*check spec has no time*" $output]
} -result {1 1}

# CROSSINGS TABLE
set crossings_tool [file join $root tools crossings.tcl]
# A crossing folder as signoff sim leaves it, with the figures given per bench and run
proc crossing_folder {name dc short long {table ""}} {
    set dir [file join $::scratch crossings_$name x]
    file delete -force [file dirname $dir]
    file mkdir [file join $dir spec dc x]
    set channel [open [file join $dir spec dc x command.log] w]
    puts $channel $dc
    close $channel
    foreach {bench text} [list startup $short startup_long $long] {
        foreach vdd {1.2 1.8} {
            file mkdir [file join $dir spec $bench x_vdd_$vdd]
            set channel [open [file join $dir spec $bench x_vdd_$vdd run.log] w]
            puts $channel $text
            close $channel
        }
    }
    if {$table eq ""} {
        set table "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n| a row | at most 50 | 61 | us | x vdd=1.2 | 8 | 61 | missed on the layout |"
    }
    set channel [open [file join $dir spec table.md] w]
    puts $channel $table
    close $channel
    return [file dirname $dir]
}

proc crossings_run {dir} {
    set status 0
    try {
        set output [exec [info nameofexecutable] $::crossings_tool $dir x 2>@1]
    } trap CHILDSTATUS {output details} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    list $status $output
}

set dc_log "trim_code = 17\ni_out_min_na = 98.5\ni_out_max_na = 101.25\ns_max = 0.0072\ni_vdd_ua = 0.59"
set long_log "held_ratio = 1.0\nt90_us = 30.5\nzero_ratio_min = 0.97\ndip_0v2_10u_t90_us = 30.5\ndip_0v0_100u_t90_us = 12.0"

test crossings-table {a crossing line holds the figures and the missed row} -body {
    lassign [crossings_run [crossing_folder good $dc_log "t90_us = 12.5\nzero_ratio_min = 1.0" $long_log]] status output
    list $status [string match "*98.50, 101.25*" $output] [string match "*30.5 (dip_0v2_10u) / 30.5 (dip_0v2_10u)*" $output] \
        [string match "*a row (61 us at x vdd=1.2, at most 50)*" $output]
} -result {0 1 1 1}

test crossings-slowest-other-order {the slowest return is named with the largest time in either order} -body {
    set long "held_ratio = 1.0\nt90_us = 30.5\nzero_ratio_min = 0.97\ndip_0v2_10u_t90_us = 12.0\ndip_0v0_100u_t90_us = 30.5"
    lassign [crossings_run [crossing_folder order $dc_log "t90_us = 12.5" $long]] status output
    string match "*30.5 (dip_0v0_100u)*" $output
} -result 1

test crossings-missing-figure {a figure a run did not print reads none} -body {
    lassign [crossings_run [crossing_folder none $dc_log "zero_ratio_min = 0.2" $long_log]] status output
    list $status [string match "*- none / none*" $output]
} -result {0 1}

test crossings-garbled-figure {a figure that is no number fails} -body {
    lassign [crossings_run [crossing_folder garbled "trim_code = nan" "t90_us = 12.5" $long_log]] status output
    list $status [string match "*trim_code = nan is no number*" $output]
} -result {1 1}

test crossings-missing-table {a crossing folder without its table fails} -body {
    set dir [crossing_folder notable $dc_log "t90_us = 12.5" $long_log]
    file delete [file join $dir x spec table.md]
    lassign [crossings_run $dir] status output
    list $status [string match "*table.md is missing*" $output]
} -result {1 1}

cleanupTests
