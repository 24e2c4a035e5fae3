set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in a tclsh of its own, as many at once as nproc gives, so that one file's state or crash cannot
# reach the next. Every file writes under its own build/tests/NAME. A file's output is held until it ends and
# then printed whole, longest-running files first in the queue. A test that did not pass, skipped ones
# included, counts as failed.
set limit 1
if {![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] && [string is integer -strict $count] && $count > 0} {
    set limit $count
}

# The three files that run the kit's fits, the sizer and the tracking runs take most of the time, so they start
# first.
set first {fit.test track.test size.test}
set paths {}
foreach name $first {
    if {[file exists [file join $here $name]]} {
        lappend paths [file join $here $name]
    }
}
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    if {[file tail $path] ni $first} {
        lappend paths $path
    }
}

set running 0
proc start {path} {
    global running output started
    set channel [open |[list [info nameofexecutable] $path 2>@1] r]
    fconfigure $channel -blocking 0
    set output($channel) ""
    set started($channel) [clock milliseconds]
    fileevent $channel readable [list drain $path $channel]
    incr running
}

proc drain {path channel} {
    global running output started passed failed
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set crashed [catch {close $channel} message]
    set text $output($channel)
    set seconds [expr {([clock milliseconds] - $started($channel)) / 1000.0}]
    unset output($channel) started($channel)

    set name [file tail $path]
    puts -nonewline $text
    set summary ""
    foreach line [split $text \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass]} {
            set summary [list $total $pass]
        }
    }
    if {$summary eq ""} {
        puts "$name: no tcltest summary ($message), [format %.0f $seconds] s"
        incr failed
    } else {
        lassign $summary total pass
        set fail [expr {$total - $pass}]
        if {$crashed && $fail == 0} {
            puts "$name: exited abnormally ($message)"
            incr fail
        }
        puts "$name: $pass passed, $fail failed, [format %.0f $seconds] s"
        incr passed $pass
        incr failed $fail
    }
    flush stdout
    incr running -1
}

set queue $paths
while {[llength $queue] > 0 || $running > 0} {
    while {[llength $queue] > 0 && $running < $limit} {
        set queue [lassign $queue path]
        start $path
    }
    vwait running
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
