package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests tools]
file delete -force $scratch
file mkdir $scratch

# TRIM LENGTHS
set lengths_tool [file join $root tools trim_lengths.tcl]
set design [file join $root cells wmf_ref design.tcl]
# The cases take the unit length of the committed design, so that they follow a re-sizing
set unit_l [apply {{path} { source $path; dict get $design trim unit l }} $design]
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

# An extracted trim with the 84 units of trim_r at the design length, except the changes given as index and line tail
proc trim_netlist {name changes} {
    set lines [list "* stand-in" ".subckt wmf_trim s vss trim4 trim3 trim2 trim1 trim0"]
    for {set i 0} {$i < 84} {incr i} {
        set tail "l=$::unit_l"
        if {[dict exists $changes $i]} {
            set tail [dict get $changes $i]
        }
        if {$tail ne "drop"} {
            lappend lines "X$i a$i b$i VSUBS sky130_fd_pr__res_xhigh_po_0p69 $tail"
        }
    }
    lappend lines "X84 r44 trim4 r60 VSUBS sky130_fd_pr__nfet_01v8 w=8 l=0.15" ".ends"
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test trim-lengths-exact {84 units at the design length pass} -body {
    lassign [trim_lengths [trim_netlist exact {}] $design] status output
    list $status [string match "*84 units*l=$unit_l*" $output]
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

test trim-lengths-missing-unit {83 units fail} -body {
    lassign [trim_lengths [trim_netlist missing {12 drop}] $design] status output
    list $status [string match {*83 units*84 slots*} $output]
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
    list $status [string match {*83 units*} $output]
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

cleanupTests
