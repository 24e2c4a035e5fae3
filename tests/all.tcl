set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Each file runs in a tclsh of its own, one after the other, so that one file's state or crash cannot reach
# the next. A test that did not pass, skipped ones included, counts as failed.
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    set channel [open |[list [info nameofexecutable] $path 2>@1] r]
    set summary ""
    while {[gets $channel line] >= 0} {
        puts $line
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass]} {
            set summary [list $total $pass]
        }
    }
    set crashed [catch {close $channel} message]

    if {$summary eq ""} {
        puts "$name: no tcltest summary ($message)"
        incr failed
        continue
    }
    lassign $summary total pass
    set fail [expr {$total - $pass}]
    if {$crashed && $fail == 0} {
        puts "$name: exited abnormally ($message)"
        incr fail
    }
    puts "$name: $pass passed, $fail failed"
    incr passed $pass
    incr failed $fail
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
