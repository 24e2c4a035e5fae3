lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require furrow

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable simulator ngspice
    variable serial 0
    variable suite [file rootname [file tail $::argv0]]
}

# DECK ASSEMBLY
proc bench::deck_text {deck case params vdd kit} {
    variable root
    set bench_file [file join $root benches wmf_ref $deck.sp]
    set case_file [file join $root tests cases $case.sp]

    set channel [open $bench_file r]
    set lines [split [read $channel] \n]
    close $channel

    set text "wmf_ref $deck with stand-in $case\n"
    if {$kit} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "PDK_ROOT is not set, so the kit models cannot be loaded"
        }
        append text [furrow::kit::header [furrow::kit::get sky130] tt nom]
    }
    append text ".include $case_file\n"
    foreach {name value} $params {
        append text ".param $name=$value\n"
    }
    append text [join [lrange $lines 1 end] \n]
    if {$vdd ne ""} {
        append text "\n.param vdd=$vdd\n"
    }
    return $text
}

# RUN AND PARSE
# Figures that ngspice prints as nan or inf fail the number check, which Tcl's own double parser would let
# through.
proc bench::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc bench::run {deck case args} {
    variable root
    variable simulator
    variable serial
    variable suite

    set options [dict merge {-param {} -vdd {} -kit 0 -expect {}} $args]
    if {[auto_execok $simulator] eq ""} {
        error "$simulator not found on PATH"
    }

    # Runs of one test file share a folder, emptied at its first run, so that no folder is left from an
    # earlier pass.
    set suite_folder [file join $root build tests $suite]
    if {$serial == 0} {
        file delete -force $suite_folder
    }
    set folder [file join $suite_folder [format %03d-%s-%s [incr serial] $deck $case]]
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel [deck_text $deck $case [dict get $options -param] [dict get $options -vdd] \
        [dict get $options -kit]]
    close $channel

    # One thread: the two cores are shared with layout and simulation jobs. ngspice reads its thread count
    # from .spiceinit.
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set status 0
    set here [pwd]
    cd $folder
    try {
        exec $simulator -b deck.sp >stdout.log 2>stderr.log
    } trap CHILDSTATUS {message details} {
        set status [lindex [dict get $details -errorcode] 2]
    } finally {
        cd $here
    }

    set output ""
    foreach name {stdout.log stderr.log} {
        set channel [open [file join $folder $name] r]
        append output [read $channel]
        close $channel
    }

    if {$status != 0} {
        error "$simulator exited with status $status in $folder"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "$simulator reported \"[string trim $line]\" in $folder"
        }
        # A nodeset or initial condition on a net the stand-in lacks is only a warning in ngspice, and would
        # let a run pass that does not start where the deck means it to.
        if {[regexp {non-existent node} $line]} {
            error "$simulator reported \"[string trim $line]\" in $folder"
        }
    }

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name [dict get $options -expect] {
        if {![dict exists $figures $name]} {
            error "$deck printed no $name in $folder"
        }
        if {![is_number [dict get $figures $name]]} {
            error "$deck printed $name = [dict get $figures $name], not a number, in $folder"
        }
    }
    return $figures
}

# COMPARISONS
# Each returns an empty list on a match and a one-line message otherwise, so that a test body can collect
# every mismatch of a run.
# A message where a figure is missing or not a number, else empty
proc bench::unreadable {figures name} {
    if {![dict exists $figures $name]} {
        return [list "$name missing"]
    }
    set value [dict get $figures $name]
    if {![is_number $value]} {
        return [list "$name = $value, not a number"]
    }
    return {}
}

proc bench::near {figures name expected tolerance} {
    set problem [unreadable $figures $name]
    if {$problem ne ""} {
        return $problem
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) > abs($expected) * $tolerance} {
        return [list [format "%s = %s, expected %.6g within %.2g%%" $name $value $expected \
            [expr {$tolerance * 100}]]]
    }
    return {}
}

proc bench::within {figures name low high} {
    set problem [unreadable $figures $name]
    if {$problem ne ""} {
        return $problem
    }
    set value [dict get $figures $name]
    if {$value < $low || $value > $high} {
        return [list "$name = $value, expected between $low and $high"]
    }
    return {}
}

proc bench::absent {figures name} {
    if {[dict exists $figures $name]} {
        return [list "$name = [dict get $figures $name] printed, expected none"]
    }
    return {}
}
