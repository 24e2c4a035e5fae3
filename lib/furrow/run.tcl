namespace eval furrow::run {
    variable running 0
    variable failures {}
    variable output
    variable spiceinit {"set num_threads=1"}
}

# ngspice takes its thread count from num_threads in a .spiceinit, not from
# OMP_NUM_THREADS, and two threads only slow a run down on a shared machine.
# Callers may add lines to spiceinit first.
proc furrow::run::one_thread {dir} {
    variable spiceinit
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join $spiceinit \n]
    close $channel
}

# Runs jobs {name dir argv} with at most limit at once, each in its own
# folder with one thread. Returns {name message} for every job that failed.
proc furrow::run::batch {jobs limit} {
    variable running
    variable failures
    set running 0
    set failures {}
    set ::env(OMP_NUM_THREADS) 1
    set queue $jobs
    while {[llength $queue] > 0 || $running > 0} {
        while {[llength $queue] > 0 && $running < $limit} {
            set queue [lassign $queue job]
            start {*}$job
        }
        if {$running > 0} {
            vwait furrow::run::running
        }
    }
    return $failures
}

proc furrow::run::start {name dir argv} {
    variable running
    variable failures
    one_thread $dir
    set here [pwd]
    cd $dir
    set failed [catch {open |[list {*}$argv 2>@1] r} channel]
    cd $here
    if {$failed} {
        lappend failures $name $channel
        return
    }
    incr running
    variable output
    set output($channel) ""
    fconfigure $channel -blocking 0
    fileevent $channel readable [list furrow::run::drain $name $dir $channel]
}

proc furrow::run::drain {name dir channel} {
    variable running
    variable failures
    variable output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set text [string trim $output($channel)]
    unset output($channel)
    if {[catch {close $channel} message]} {
        set last [lindex [split $text \n] end]
        lappend failures $name [expr {$last ne "" ? $last : $message}]
    }
    incr running -1
}
