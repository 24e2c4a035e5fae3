#!/usr/bin/env tclsh
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require furrow
if {[info commands furrow::model::read_params] eq ""} {
    source [file join $furrow::root lib furrow model.tcl]
}

set usage {usage: tclsh tools/characterise.tcl [--netlist PATH] [--out models/wmf_ref_params.spice]
       [--run build/characterise] [--jobs N] [--samples 40] [--corners tt,ss,...]
       [--config signoff/wmf_ref.toml] [--design cells/wmf_ref/design.tcl] [--fits fits/sky130]
Without --netlist the block is extracted first (signoff extract CONFIG wmf_ref, into the run folder).}

cd $furrow::root
if {[catch {
    set options [furrow::options $argv [dict create netlist "" out models/wmf_ref_params.spice \
        run build/characterise jobs [furrow::cpu_count] samples 40 corners "" config signoff/wmf_ref.toml \
        design cells/wmf_ref/design.tcl fits fits/sky130]]
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        error "furrow: --jobs must be a positive count"
    }
    furrow::model::characterise $options
} message]} {
    puts stderr [string map [list [furrow::usage] $usage] $message]
    exit 1
}
