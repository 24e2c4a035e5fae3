package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow
set scratch [file join $root build tests kit]
file delete -force $scratch
file mkdir $scratch
set kit [furrow::kit::get sky130]
set library [furrow::kit::library $kit]
set tolerance 1e-6

# COMPARISON
# Currents printed by tests/cases/header_devices.sp, as a dict of probe and value
proc read_currents {path} {
    if {![file exists $path]} {
        error "no output $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set currents {}
    foreach line [split $text \n] {
        if {[regexp {^(i\(\S+\))\s*=\s*(\S+)$} [string trim $line] -> probe value]} {
            if {![furrow::fit::is_number $value]} {
                error "$path: $probe = $value is not a number"
            }
            dict set currents [string tolower $probe] $value
        }
    }
    if {[dict size $currents] == 0} {
        error "$path holds no currents"
    }
    return $currents
}

# Largest relative difference over the probes, as {difference probe}; a probe missing on either side fails
proc largest_difference {lean full probes} {
    set worst {0.0 none}
    foreach probe $probes {
        foreach {side values} [list lean $lean full $full] {
            if {![dict exists $values $probe]} {
                error "$probe missing from the $side run"
            }
        }
        set a [dict get $lean $probe]
        set b [dict get $full $probe]
        set difference [expr {abs($a - $b) / max(abs($b), 1e-30)}]
        if {$difference > [lindex $worst 0]} {
            set worst [list $difference $probe]
        }
    }
    return $worst
}

test kit-compare-equal {equal currents give zero} -body {
    largest_difference {i(va) 1e-7 i(vb) -2e-9} {i(va) 1e-7 i(vb) -2e-9} {i(va) i(vb)}
} -result {0.0 none}

test kit-compare-order {of two differences the larger is named, in both orders} -body {
    set full {i(va) 1.0e-7 i(vb) 1.0e-7}
    list [lindex [largest_difference {i(va) 1.000002e-7 i(vb) 1.000005e-7} $full {i(va) i(vb)}] 1] \
        [lindex [largest_difference {i(va) 1.000005e-7 i(vb) 1.000002e-7} $full {i(va) i(vb)}] 1]
} -result {i(vb) i(va)}

test kit-compare-just-past {a current 1.1e-6 off is past the tolerance, one 0.9e-6 off is inside} -body {
    set full {i(va) -3.0e-9}
    list [expr {[lindex [largest_difference {i(va) -3.0000033e-9} $full {i(va)}] 0] > $tolerance}] \
        [expr {[lindex [largest_difference {i(va) -3.0000027e-9} $full {i(va)}] 0] > $tolerance}]
} -result {1 0}

test kit-compare-missing {a probe missing from one run fails} -body {
    largest_difference {i(va) 1e-7} {i(va) 1e-7 i(vb) 1e-7} {i(va) i(vb)}
} -returnCodes error -result {i(vb) missing from the lean run}

test kit-read-garbled {a printed current that is no number fails} -body {
    set path [file join $scratch garbled.out]
    set channel [open $path w]
    puts $channel "i(vna1) = -4.8e-09\ni(vna2) = nan"
    close $channel
    read_currents $path
} -returnCodes error -match glob -result {*i(vna2) = nan is not a number}

test kit-read-empty {an output without currents fails} -body {
    set path [file join $scratch empty.out]
    close [open $path w]
    read_currents $path
} -returnCodes error -match glob -result {*holds no currents}

# GENERATOR
# A made-up library with the shapes of the kit's: a section with legacy includes, one without, one cut short.
proc made_up_library {} {
    set dir [file join $::scratch made_up]
    file mkdir [file join $dir continuous] [file join $dir corners]
    foreach name {continuous/parameters_res_nom.spice continuous/models.spice corners/tt.spice} {
        close [open [file join $dir $name] w]
    }
    set channel [open [file join $dir made_up.lib.spice] w]
    puts $channel [join {
        "* made up"
        ".lib tt"
        ".param MC_MM_SWITCH=0"
        ".include continuous/parameters_res_nom.spice"
        ".include continuous/models.spice"
        ".include corners/tt.spice"
        ".endl tt"
        ".lib ss"
        ".param MC_MM_SWITCH=0"
        ".include continuous/models.spice"
        ".endl ss"
        ".lib ff"
        ".include continuous/models.spice"
    } \n]
    close $channel
    return [file join $dir made_up.lib.spice]
}

test kit-section-lines {a section gives its cards with whole paths and nothing of other sections} -body {
    set path [made_up_library]
    set lines [furrow::kit::section_lines $path tt]
    list [llength $lines] [lindex $lines 0] [expr {[lindex $lines end] eq ".include [file join [file dirname $path] corners/tt.spice]"}]
} -result {4 {.param MC_MM_SWITCH=0} 1}

test kit-section-missing {a section that the library lacks fails} -body {
    furrow::kit::section_lines [made_up_library] sf
} -returnCodes error -match glob -result {*has no section sf}

test kit-section-cut-short {a section without .endl fails} -body {
    furrow::kit::section_lines [made_up_library] ff
} -returnCodes error -match glob -result {*section ff of * has no .endl}

test kit-library-missing {a library that is not there fails} -body {
    furrow::kit::section_lines [file join $scratch nowhere.lib.spice] tt
} -returnCodes error -match glob -result {*model library * is missing}

test kit-header-no-legacy {a section with nothing to leave out fails, since the kit's own always has legacy models} -body {
    # An absolute path in the kit's library list replaces PDK_ROOT in file join
    set made_up [dict replace $kit library [list [made_up_library]]]
    furrow::kit::header $made_up ss nom
} -returnCodes error -match glob -result {*section ss of * has no legacy includes to leave out}

test kit-header-no-swap {a resistor corner on a section with no passive files to swap fails} -body {
    set made_up [dict replace $kit library [list [made_up_library]]]
    furrow::kit::header $made_up tt high
} -returnCodes error -match glob -result {*names no cap_nom to swap for resistor corner high}

test kit-header-unknown-corner {a corner the kit lacks fails} -body {
    furrow::kit::header $kit nokit nom
} -returnCodes error -match glob -result {*unknown corner nokit*}

test kit-header-unknown-res {a resistor corner other than nom, high or low fails} -body {
    furrow::kit::header $kit tt typical
} -returnCodes error -match glob -result {*resistor corner typical is not nom, high or low}

test kit-header-leaves-legacy {the header of every section includes nothing under corners/} -body {
    set found {}
    foreach process [dict get $kit corners] {
        foreach res {nom high low} {
            foreach mismatch {0 1} {
                if {[string match */corners/* [furrow::kit::header $kit $process $res $mismatch]]} {
                    lappend found "$process $res $mismatch"
                }
            }
        }
    }
    set found
} -result {}

# AGAINST THE FULL LIBRARY
# The lean header and the kit's own .lib section run the same deck at every corner that the project uses. The
# kit pairs its passive corners with typical transistors only (hh and ll), so at a process corner with high
# or low resistors the transistors are held to the process's section and the resistors to hh or ll. One
# Monte Carlo draw (a fixed seed on tt_mm) is held the same way.
set mos_probes {i(vna1) i(vna2) i(vna3) i(vpa1) i(vpa2) i(vpa3) i(vsw1) i(vsw2) i(vnv1) i(vnv2)}
set res_probes {i(vr1) i(vr2)}
set corners {
    tt nom tt tt
    ss nom ss ss
    ff nom ff ff
    sf nom sf sf
    fs nom fs fs
    tt high tt hh
    tt low tt ll
    ss low ss ll
    ff high ff hh
    sf high sf hh
    fs low fs ll
}
set jobs {}
proc add_run {name header} {
    set dir [file join $::scratch runs $name]
    file mkdir $dir
    set channel [open [file join $dir header.spice] w]
    puts $channel $header
    puts $channel ".option seed=7"
    close $channel
    file copy -force [file join $::root tests cases header_devices.sp] $dir
    lappend ::jobs [list $name $dir {ngspice -b header_devices.sp -o ngspice.out}]
}
foreach {process res fets passives} $corners {
    add_run lean_${process}_$res [furrow::kit::header $kit $process $res]
}
add_run lean_tt_mm [furrow::kit::header $kit tt nom 1]
foreach section {tt ss ff sf fs hh ll tt_mm} {
    add_run full_$section ".lib \"$library\" $section"
}
set failures [furrow::run::batch $jobs [furrow::cpu_count]]

test kit-runs {every run of the comparison ends without an error} -body {
    set failures
} -result {}

test kit-lean-against-full {the lean header gives the full library's currents within 1e-6 at every corner} -body {
    set misses {}
    foreach {process res fets passives} [concat $corners {tt mm tt_mm tt_mm}] {
        set lean [read_currents [file join $scratch runs lean_${process}_$res ngspice.out]]
        foreach {section probes} [list $fets $mos_probes $passives $res_probes] {
            set full [read_currents [file join $scratch runs full_$section ngspice.out]]
            lassign [largest_difference $lean $full $probes] difference probe
            if {$difference > $tolerance} {
                lappend misses "$process $res: $probe off by [format %.2e $difference] against section $section"
            }
        }
    }
    set misses
} -result {}

test kit-draw-differs {the Monte Carlo draw moves the currents, so the comparison of the draw means something} -body {
    set drawn [read_currents [file join $scratch runs lean_tt_mm ngspice.out]]
    set plain [read_currents [file join $scratch runs lean_tt_nom ngspice.out]]
    expr {[lindex [largest_difference $drawn $plain [concat $mos_probes $res_probes]] 0] > 1e-3}
} -result 1

cleanupTests
