#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require furrow
if {[info commands furrow::model::read_params] eq ""} {
    source [file join $furrow::root lib furrow model.tcl]
}

cd $furrow::root
if {[catch {
    set options [furrow::options $argv [dict create params models/wmf_ref_params.spice \
        osdi build/models/wmf_ref.osdi]]
    furrow::model::signoff_bench $options
} message]} {
    puts stderr $message
    exit 1
}
