# Benchmark, not a test: the time of each CI stage of the last `make test` against the plan's budget on two
# cores, from build/test/stages and signoff's report.json.
# usage: tclsh tools/ci_budget.tcl ?STAGES? ?REPORT ...?

package require json

set root [file normalize [file join [file dirname [info script]] ..]]

# BUDGET
# Seconds on two cores per row, with the glob patterns of the stages of tests/stages.sh that count against it.
# A row named after a block takes that block's signoff stage.
set budget {
    {unit tests, proofs, bench tests} 300 {bench_tests datasheet_tests}
    {netlists, layouts, layout check} 60 {build trim_lengths layout_check*}
    {sign-off of wmf_ref} 1200 {signoff_wmf_ref}
    {sign-off of wtv_ref} 1200 {signoff_wtv_ref}
}
set ci_limit 3600

proc fail {message} {
    puts stderr "ci_budget: $message"
    exit 1
}

proc read_stages {path} {
    if {![file exists $path]} {
        fail "no stage times at $path (run make test first)"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set stages {}
    foreach line [split [string trim $text] \n] {
        if {![regexp {^stage (\S+): (\d+) s, exit (\d+)$} $line -> name seconds status]} {
            fail "$path: cannot read '$line'"
        }
        dict set stages $name [list $seconds $status]
    }
    if {[dict size $stages] == 0} {
        fail "$path holds no stage"
    }
    return $stages
}

# Seconds of every check of a signoff report, in its order
proc read_report {path} {
    if {![file exists $path]} {
        fail "no signoff report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} report]} {
        fail "$path is no JSON report: $report"
    }
    if {![dict exists $report checks] || ![dict exists $report name]} {
        fail "$path has no checks"
    }
    set checks {}
    dict for {name check} [dict get $report checks] {
        if {![dict exists $check seconds] || ![string is double -strict [dict get $check seconds]]} {
            fail "$path: check $name has no time"
        }
        lappend checks $name [dict get $check seconds]
    }
    return [list [dict get $report name] [dict get $report verdict] $checks]
}

set stages_path [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build test stages]}]
set report_paths [lrange $argv 1 end]
if {[llength $report_paths] == 0} {
    set report_paths [glob -nocomplain [file join $root build signoff * report.json]]
}
set stages [read_stages $stages_path]

# STAGES PER ROW
set used {}
set total 0
puts [format "%-34s %8s %8s  %s" row time budget stages]
foreach {row seconds patterns} $budget {
    set spent 0
    set names {}
    foreach pattern $patterns {
        foreach name [dict keys $stages] {
            if {[string match $pattern $name] && $name ni $used} {
                lappend used $name
                lappend names $name
                incr spent [lindex [dict get $stages $name] 0]
            }
        }
    }
    if {[llength $names] == 0} {
        puts [format "%-34s %8s %6d s  not run" $row - $seconds]
        continue
    }
    set mark [expr {$spent > $seconds ? "  OVER BUDGET" : ""}]
    puts [format "%-34s %6d s %6d s  %s%s" $row $spent $seconds [join $names " "] $mark]
    incr total $spent
}
foreach name [dict keys $stages] {
    if {$name ni $used} {
        fail "stage $name belongs to no row of the budget"
    }
}
puts [format "%-34s %6d s %6d s  CI limit, two cores" "all stages" $total $ci_limit]

# SIGN-OFF CHECKS
foreach path $report_paths {
    lassign [read_report $path] name verdict checks
    puts "\nsignoff run of $name ($verdict), per check:"
    foreach {check seconds} $checks {
        puts [format "  %-12s %8.0f s" $check $seconds]
    }
}
