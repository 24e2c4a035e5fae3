namespace eval furrow::kit {
    variable kits {
        sky130 {
            library {sky130A libs.tech combined sky130.lib.spice}
            corners {tt ss ff sf fs}
            prefix sky130_fd_pr__
            legacy {corners/*}
            # An edge listed in above is fitted 0.01 um above it. ngspice models a width on an
            # edge by the bin below, and at ff the kit's pfet_01v8_lvt bin below 0.55 um has a
            # negative pclm from about W = 0.54 um, where ngspice stops.
            mos {
                nfet_01v8_lvt {polarity n span {0.42 20} lengths {0.5 1 2 4 8 20} pair {w 4 l 2}}
                pfet_01v8_lvt {polarity p span {0.42 20} above {0.55} lengths {0.5 1 2 4 8 20} pair {w 4 l 2}}
                nfet_03v3_nvt {polarity n span {5 5} lengths {0.5 0.6 0.7 0.8 0.9} pair {w 5 l 0.9}}
            }
            switch {
                nfet_01v8 {w 8 l 0.15 vds 0.01 vgs {0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6 1.7 1.8}}
            }
            res {
                res_xhigh_po {widths {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} lengths {2 4 8 16} volts 0.1}
            }
        }
    }

    # SWEEP GRID
    variable grid {
        vgs {-0.4 1.8 0.01}
        vds {0.05 1.8 0.05}
        vsb {0.0 0.6 0.1}
        v_ref 0.9
        temp 27
        pairs 10
        samples 20
        pair_current 10e-9
        seed 1
        check_low 5e-9
        check_high 2e-6
        tolerance 0.05
        fit_low 1e-10
        fit_high 3e-6
        res_tolerance 0.01
        ic_per_decade 3
        table_vds {0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.6 0.75 0.9 1.2 1.5 1.8}
        iterations 100
        wide_bin 2.0
    }
}

proc furrow::kit::get {name} {
    variable kits
    if {![dict exists $kits $name]} {
        error "furrow: unknown kit $name (known: [join [dict keys $kits] {, }])"
    }
    return [dict get $kits $name]
}

proc furrow::kit::grid {} {
    variable grid
    return $grid
}

# Points of a {from to step} range, counted so that rounding cannot drop the end
proc furrow::kit::points {range} {
    lassign $range from to step
    set count [expr {int(round(($to - $from) / $step)) + 1}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {double(round(($from + $i * $step) * 1e6)) / 1e6}]
    }
    return $values
}

proc furrow::kit::library {kit} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "furrow: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) {*}[dict get $kit library]]
    if {![file readable $path]} {
        error "furrow: model library $path is missing"
    }
    return $path
}

# MODEL HEADER
# A corner's section of the kit's combined library, written out as .include lines with whole paths, for the
# project's own ngspice runs. The includes under legacy (the kit's discrete RF, vpp, SONOS and SRAM models)
# are left out, because no cell of ours uses them. Resistor corners take the process section and swap its
# passive files as signoff does, since the kit pairs its passive corners with typical transistors only.
# Capacitors follow the resistors. With mismatch the process's _mm section is read.
proc furrow::kit::header {kit process res {mismatch 0}} {
    check_corner $kit $process
    if {$res ni {nom high low}} {
        error "furrow: resistor corner $res is not nom, high or low"
    }
    set library [library $kit]
    set section [expr {$mismatch ? "${process}_mm" : $process}]
    set lines {}
    set dropped 0
    foreach line [section_lines $library $section] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            set relative [string range $path [string length [file dirname $library]/] end]
            set legacy 0
            foreach pattern [dict get $kit legacy] {
                incr legacy [string match $pattern $relative]
            }
            if {$legacy} {
                incr dropped
                continue
            }
        }
        lappend lines $line
    }
    if {$dropped == 0} {
        error "furrow: section $section of $library has no legacy includes to leave out"
    }
    if {$res ne "nom"} {
        set text [join $lines \n]
        foreach {from to} [list res_nom res_$res cap_nom cap_$res res_typical__cap_typical res_${res}__cap_$res] {
            if {[string first $from $text] < 0} {
                error "furrow: section $section of $library names no $from to swap for resistor corner $res"
            }
        }
        set lines [split [string map [list res_nom res_$res cap_nom cap_$res \
            res_typical__cap_typical res_${res}__cap_$res] $text] \n]
    }
    foreach line $lines {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && ![file readable $path]} {
            error "furrow: model file $path is missing"
        }
    }
    return "* furrow::kit::header from section $section of $library, resistor corner $res, legacy models left out\n[join $lines \n]\n"
}

# The .param and .include cards of one .lib section, include paths made whole, nested .lib calls written out
proc furrow::kit::section_lines {library section} {
    if {![file readable $library]} {
        error "furrow: model library $library is missing"
    }
    set channel [open $library r]
    set text [read $channel]
    close $channel
    set inside 0
    set found 0
    set lines {}
    foreach line [split $text \n] {
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word "\"'"}]
        set card [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$card eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
                set inside 1
                incr found
            }
            continue
        }
        switch -- $card {
            .endl {
                set inside 0
            }
            .lib {
                lappend lines {*}[section_lines [file join [file dirname $library] [lindex $words 1]] [lindex $words 2]]
            }
            .include {
                lappend lines ".include [file join [file dirname $library] [lindex $words 1]]"
            }
            default {
                if {[string match .* $card]} {
                    lappend lines [string trim $line]
                }
            }
        }
    }
    if {!$found} {
        error "furrow: $library has no section $section"
    }
    if {$inside} {
        error "furrow: section $section of $library has no .endl"
    }
    return $lines
}

# WIDTH BINS
# The file that models a device at a corner: the first file included by the
# corner's _mm section of the combined library that holds the device's subcircuit.
proc furrow::kit::model_file {kit corner device} {
    set library [library $kit]
    set section ${corner}_mm
    set files {}
    foreach line [section_lines $library $section] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path]} {
            lappend files $path
        }
    }
    if {[llength $files] == 0} {
        error "furrow: section $section of $library includes no model file"
    }
    set subckt [dict get $kit prefix]$device
    foreach path $files {
        if {![file readable $path]} {
            error "furrow: model file $path is missing"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {[regexp -nocase -line "^\\s*\\.subckt\\s+$subckt\\s" $text]} {
            return $path
        }
    }
    error "furrow: no file of section $section of $library models $subckt"
}

# W bins {wmin wmax} in um of every .model inside one subcircuit of a model file
proc furrow::kit::width_bins {path subckt} {
    if {![file readable $path]} {
        error "furrow: model file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Statements with their + continuation lines joined
    set statements {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $statements] > 0} {
            lset statements end "[lindex $statements end] [string range $line 1 end]"
        } elseif {![string match {\**} [string trimleft $line]]} {
            lappend statements $line
        }
    }

    set inside 0
    set found 0
    set bins {}
    foreach statement $statements {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $statement -> name]} {
            set inside [string equal -nocase $name $subckt]
            incr found $inside
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $statement]} {
            set inside 0
            continue
        }
        if {!$inside || ![regexp -nocase {^\s*\.model\s+(\S+)} $statement -> model]} {
            continue
        }
        set bin {}
        foreach key {wmin wmax} {
            if {![regexp -nocase "\\m$key\\s*=\\s*(\\S+)" $statement -> value]} {
                error "furrow: $path: model $model of $subckt has no $key"
            }
            if {![furrow::fit::is_number $value]} {
                error "furrow: $path: model $model of $subckt has $key = $value, not a number"
            }
            lappend bin [expr {double(round($value * 1e10)) / 1e4}]
        }
        if {[lindex $bin 0] <= 0.0 || [lindex $bin 0] >= [lindex $bin 1]} {
            error "furrow: $path: model $model of $subckt has wmin [lindex $bin 0] um and wmax [lindex $bin 1] um"
        }
        if {$bin ni $bins} {
            lappend bins $bin
        }
    }
    if {$found == 0} {
        error "furrow: $path has no subcircuit $subckt"
    }
    if {[llength $bins] == 0} {
        error "furrow: $path: $subckt holds no binned model"
    }
    return [lsort -real -index 0 [lsort -real -index 1 $bins]]
}

# Fitted widths over a span: its ends, every bin edge inside it (0.01 um
# above the edge where the edge is listed in above), and the geometric middle
# (on a 0.01 um grid) of every interval between those that spans more than a
# factor ratio. A span of one width gives that width.
proc furrow::kit::pick_widths {bins span ratio {above {}}} {
    lassign $span low high
    if {!($low > 0.0 && $high >= $low)} {
        error "furrow: width span $span is not two widths in rising order"
    }
    set bottom [lindex [lsort -real [lmap bin $bins {lindex $bin 0}]] 0]
    set top [lindex [lsort -real [lmap bin $bins {lindex $bin 1}]] end]
    if {$low < $bottom || $high > $top} {
        error "furrow: width span $low to $high um leaves the kit's bins, $bottom to $top um"
    }
    set edges [lsort -real -unique [concat {*}$bins]]
    foreach a [lrange $edges 0 end-1] b [lrange $edges 1 end] {
        if {$b <= $low || $a >= $high} {
            continue
        }
        set covered 0
        foreach bin $bins {
            if {[lindex $bin 0] <= $a && [lindex $bin 1] >= $b} {
                set covered 1
            }
        }
        if {!$covered} {
            error "furrow: no bin of the kit models W from $a to $b um"
        }
    }
    foreach edge $above {
        if {[lsearch -exact -real $edges $edge] < 0 || $edge <= $low || $edge >= $high} {
            error "furrow: $edge um is listed to be fitted above it, but it is no bin edge inside the span $low to $high um"
        }
    }

    set picks [list $low]
    foreach edge $edges {
        if {$edge > $low && $edge < $high} {
            lappend picks [expr {[lsearch -exact -real $above $edge] >= 0 ? $edge + 0.01 : $edge}]
        }
    }
    if {$high > $low} {
        lappend picks $high
    }
    set widths [list [lindex $picks 0]]
    foreach a [lrange $picks 0 end-1] b [lrange $picks 1 end] {
        if {$b / $a > $ratio} {
            lappend widths [expr {double(round(sqrt($a * $b) * 100.0)) / 100.0}]
        }
        lappend widths $b
    }
    return [lmap width $widths {format %.6g $width}]
}

# Fitted widths of one device type at a corner, from the kit's own bins
proc furrow::kit::widths {kit corner device} {
    variable bin_cache
    set path [model_file $kit $corner $device]
    set subckt [dict get $kit prefix]$device
    if {![info exists bin_cache([list $path $subckt])]} {
        set bin_cache([list $path $subckt]) [width_bins $path $subckt]
    }
    set spec [dict get $kit mos $device]
    set above [expr {[dict exists $spec above] ? [dict get $spec above] : {}}]
    return [pick_widths $bin_cache([list $path $subckt]) [dict get $spec span] [dict get [grid] wide_bin] $above]
}

proc furrow::kit::check_corner {kit corner} {
    if {$corner ni [dict get $kit corners]} {
        error "furrow: unknown corner $corner (known: [join [dict get $kit corners] {, }])"
    }
}

# DEVICE LIST
# Writes devices.sp and pairs.sp for fit/sweep.sp and returns the column map:
# a list of {column kind device key} in the order of the probe lists.
proc furrow::kit::write_devices {kit corner path} {
    set prefix [dict get $kit prefix]
    set grid [grid]
    set lines {}
    set sweep_probes {v(b) v(d)}
    set res_probes {}
    set pair_probes {}
    set map {}
    set index 0

    lappend lines "* DEVICES UNDER SWEEP"
    dict for {device spec} [dict get $kit mos] {
        foreach w [widths $kit $corner $device] {
            foreach l [dict get $spec lengths] {
                incr index
                if {[dict get $spec polarity] eq "n"} {
                    lappend lines "Vm$index d dm$index 0"
                    lappend lines "Xm$index dm$index g 0 b $prefix$device w=$w l=$l"
                } else {
                    lappend lines "Vm$index dp dm$index 0"
                    lappend lines "Xm$index dm$index gp 0 bp $prefix$device w=$w l=$l"
                }
                lappend sweep_probes "vm$index#branch"
                lappend map [list sweep mos $device [list $w $l]]
            }
        }
    }

    lappend lines "* SWITCHES AT A FIXED SMALL V_DS"
    dict for {device spec} [dict get $kit switch] {
        incr index
        lappend lines "Vm$index dm$index 0 [dict get $spec vds]"
        lappend lines "Xm$index dm$index g 0 b $prefix$device w=[dict get $spec w] l=[dict get $spec l]"
        lappend sweep_probes "vm$index#branch"
        lappend map [list sweep switch $device [dict get $spec l]]
    }

    lappend lines "* RESISTORS"
    dict for {device spec} [dict get $kit res] {
        foreach {suffix width} [dict get $spec widths] {
            foreach l [dict get $spec lengths] {
                incr index
                lappend lines "Vm$index dm$index 0 [dict get $spec volts]"
                lappend lines "Xm$index dm$index 0 0 $prefix${device}_$suffix l=$l"
                lappend res_probes "vm$index#branch"
                lappend map [list res res $device [list $width $l]]
            }
        }
    }

    set pair_lines {}
    lappend pair_lines "furrow fit: mismatch pairs (written by lib/furrow/kit.tcl)"
    lappend pair_lines ".include corner.lib"
    lappend pair_lines ".temp [dict get $grid temp]"
    lappend pair_lines "* MISMATCH PAIRS"
    lappend pair_lines "* Each device is a follower with its bulk on its source, so that the"
    lappend pair_lines "* source moves by exactly the threshold offset, also for the native device."
    lappend pair_lines "Vpair vpair 0 1.8"
    lappend pair_lines "Vgn gn 0 1.0"
    lappend pair_lines "Vgp gp 0 0.8"
    dict for {device spec} [dict get $kit mos] {
        set w [dict get $spec pair w]
        set l [dict get $spec pair l]
        for {set pair 0} {$pair < [dict get $grid pairs]} {incr pair} {
            foreach side {a b} {
                incr index
                set node "q$index"
                if {[dict get $spec polarity] eq "n"} {
                    lappend pair_lines "Iq$index $node 0 [dict get $grid pair_current]"
                    lappend pair_lines "Xq$index vpair gn $node $node $prefix$device w=$w l=$l"
                } else {
                    lappend pair_lines "Iq$index vpair $node [dict get $grid pair_current]"
                    lappend pair_lines "Xq$index 0 gp $node $node $prefix$device w=$w l=$l"
                }
                lappend pair_probes "v($node)"
                lappend map [list pair mos $device [list $pair $side]]
            }
        }
    }

    set channel [open [file join [file dirname $path] pairs.sp] w]
    puts $channel [join $pair_lines \n]
    puts $channel ".end"
    close $channel

    lappend lines ".control"
    lappend lines "set sweep_probes = ( $sweep_probes )"
    lappend lines "set res_probes = ( $res_probes )"
    lappend lines "set pair_probes = ( $pair_probes )"
    lappend lines ".endc"

    set channel [open $path w]
    puts $channel "* Written by furrow fit (lib/furrow/kit.tcl)"
    puts $channel [join $lines \n]
    close $channel
    return $map
}
