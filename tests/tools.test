package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set tool [file join $root tools extracted_runs.tcl]
set scratch [file join $root build tests tools]
file delete -force $scratch
file mkdir $scratch

# Runs the tool and returns its exit status and output.
proc extracted_runs {args} {
    set status 0
    try {
        set output [exec [info nameofexecutable] $::tool {*}$args 2>@1]
    } trap CHILDSTATUS {output details} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    list $status $output
}

# EXTRACTED RUNS
test extracted-missing-netlist {a missing extracted netlist fails} -body {
    lassign [extracted_runs [file join $scratch none.spice] [file join $scratch out] dc:1.8] status output
    list [expr {$status != 0}] [string match *cannot* $output]
} -result {1 1}

test extracted-bad-run {a run without its supply fails} -body {
    lassign [extracted_runs [file join $root tests cases extracted_garbled.spice] [file join $scratch out] dc] \
        status output
    list [expr {$status != 0}] [string match {*bad run*} $output]
} -result {1 1}

test extracted-unknown-bench {a bench that does not exist fails} -body {
    lassign [extracted_runs [file join $root tests cases extracted_garbled.spice] [file join $scratch out] \
        nobench:1.8] status output
    list [expr {$status != 0}] [string match {*bad run*} $output]
} -result {1 1}

test extracted-garbled-netlist {a netlist that ngspice cannot read fails every corner} -body {
    lassign [extracted_runs [file join $root tests cases extracted_garbled.spice] [file join $scratch out] \
        mc:1.5] status output
    list [expr {$status != 0}] [regexp -all {FAILED} $output]
} -result {1 5}

test extracted-no-arguments {no arguments fails with the usage} -body {
    lassign [extracted_runs] status output
    list $status [string match usage* $output]
} -result {2 1}

cleanupTests
