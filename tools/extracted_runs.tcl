#!/usr/bin/env tclsh
# Runs benches on wmf_ref with the extracted wmf_core, and the extracted wmf_trim if given, in place of
# their schematics, at every corner.
# usage: tclsh tools/extracted_runs.tcl [--trim EXTRACTED_TRIM] EXTRACTED_CORE OUT_DIR BENCH:VDD ...
#
# signoff judges wmf_ref on its schematic until the top layout exists, so this is the run that shows the
# laid-out cells inside the block. It reports figures and judges none of them. A run that fails or prints no
# figure makes the script exit non-zero.

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set usage "usage: tclsh tools/extracted_runs.tcl \[--trim EXTRACTED_TRIM\] EXTRACTED_CORE OUT_DIR BENCH:VDD ..."
set trim ""
if {[lindex $argv 0] eq "--trim"} {
    if {[llength $argv] < 2} {
        puts stderr $usage
        exit 2
    }
    set trim [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {[llength $argv] < 3} {
    puts stderr $usage
    exit 2
}
lassign $argv extracted out_dir
set runs [lrange $argv 2 end]
set corners {tt ss ff sf fs}

# Each netlist must hold the cell that it replaces
set replaced [dict create wmf_core $extracted]
if {$trim ne ""} {
    dict set replaced wmf_trim $trim
}
dict for {cell path} $replaced {
    if {![file readable $path]} {
        puts stderr "extracted_runs: cannot read $path"
        exit 1
    }
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s" [read_file $path]]} {
        puts stderr "extracted_runs: $path holds no .subckt $cell"
        exit 1
    }
}
if {![info exists env(PDK_ROOT)]} {
    puts stderr "extracted_runs: PDK_ROOT is not set"
    exit 1
}
if {[auto_execok ngspice] eq ""} {
    puts stderr "extracted_runs: ngspice not found"
    exit 1
}

# RUNS
# Two runs at a time, each in its own folder with one thread, since CI has two cores.
set jobs {}
foreach run $runs {
    lassign [split $run :] bench vdd
    set deck [file join $root benches wmf_ref $bench.sp]
    if {![file readable $deck] || $vdd eq ""} {
        puts stderr "extracted_runs: bad run $run"
        exit 2
    }
    set body [join [lrange [split [read_file $deck] \n] 1 end] \n]

    foreach corner $corners {
        set folder [file normalize [file join $out_dir ${bench}_${corner}_$vdd]]
        file delete -force $folder
        file mkdir $folder
        set text "wmf_ref $bench on the extracted [join [dict keys $replaced] " and "] at $corner, $vdd V\n"
        append text [furrow::kit::header [furrow::kit::get sky130] $corner nom]
        foreach cell {wmf_core wmf_trim wmf_sink wmf_ref} {
            if {[dict exists $replaced $cell]} {
                append text ".include [file normalize [dict get $replaced $cell]]\n"
            } else {
                append text ".include [file join $root cells $cell $cell.spice]\n"
            }
        }
        append text $body \n ".param vdd=$vdd\n"
        set channel [open [file join $folder run.sp] w]
        puts $channel $text
        close $channel
        lappend jobs [list "$bench $corner $vdd V" $folder {ngspice -b run.sp -o run.log}]
    }
}
# signoff runs ngspice in its HSPICE compatibility mode, and so do these runs. In the default mode the slow
# ramps of the startup bench on the extracted core took over ten minutes at fs.
lappend furrow::run::spiceinit "set ngbehavior=hsa"
set failed [furrow::run::batch $jobs 2]

set failures 0
set table {}
foreach job $jobs {
    lassign $job name folder
    set log ""
    if {[file readable [file join $folder run.log]]} {
        set log [read_file [file join $folder run.log]]
    }
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^([a-z_0-9]+)\s+=\s+([-+0-9.eE]+)\s*$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    set errors [regexp -line {^.*[Ee]rror.*$} $log error_line]
    if {[dict exists $failed $name] || $errors || [dict size $figures] == 0} {
        if {$errors} {
            set reason $error_line
        } elseif {[dict exists $failed $name]} {
            set reason [dict get $failed $name]
        } else {
            set reason "no figures"
        }
        puts "$name: FAILED ($reason)"
        incr failures
        continue
    }
    set text "$name:"
    dict for {figure value} $figures {append text " $figure=[format %.5g $value]"}
    puts $text
    lappend table $text
}

set channel [open [file join $out_dir summary.txt] w]
puts $channel [join $table \n]
close $channel
exit [expr {$failures > 0}]
