namespace eval furrow::calibrate {
    variable codes 32
    variable bits {4 3 2 1 0}
    variable outputs {Vsrc0 Vsrc1 Vsnk0 Vsnk1}
    variable calibration_vdd 1.5
}

# TRIM LAW
# R(c) / R(16) for every code: fixed units, the segments left in by c and the on-resistance of the closed
# switches, from one corner's fits at the supply given.
proc furrow::calibrate::ratios {fit design vdd} {
    variable codes
    set middle [furrow::solve::resistance $fit $design 16 $vdd]
    set ratios {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend ratios [expr {[furrow::solve::resistance $fit $design $code $vdd] / $middle}]
    }
    return $ratios
}

# g = -d ln I / d ln R from the solver at the design point (tt, 1.5 V), by the difference between codes 15
# and 17 around code 16.
proc furrow::calibrate::exponent {fit design} {
    variable calibration_vdd
    set low [furrow::solve::options $fit $design code 15]
    set high [furrow::solve::options $fit $design code 17]
    set i_low [dict get [furrow::solve::point $fit $design $calibration_vdd $low] i_out]
    set i_high [dict get [furrow::solve::point $fit $design $calibration_vdd $high] i_out]
    return [expr {-log($i_high / $i_low) / log([dict get $high resistance] / [dict get $low resistance])}]
}

# Current that the law predicts at each code from the current at code 16
proc furrow::calibrate::predict {i_16 ratios g} {
    lmap ratio $ratios {expr {$i_16 * pow($ratio, -$g)}}
}

# CONTROL TEXT
# The calibration as ngspice control lines, for a deck whose trim pins follow vdd through Etrim4 to Etrim0
# and whose outputs are measured by Vsrc0, Vsrc1, Vsnk0 and Vsnk1. One current is the mean of the four
# outputs at code 16 and 1.5 V. The law picks the code whose predicted current is nearest the target, the
# codes around it are simulated to give the error of the law, and the deck is left at the picked code with
# vdd back at restore_vdd. With mismatch_off the calibration runs with the kit's mismatch switched off and
# the sample's mismatch is back for whatever follows. Every analysis starts a new plot, so values that
# outlive one are kept in variables.
# A target out of range, or no current at code 16, stops the run where out_of_range is "fail". Where it is
# "measure" the run says so, takes the end code nearest the need and goes on, so that a bench measures the
# part as it is and its rows fail on their figures; trim_needed tells the code that was needed.
# With read set to one output pin (isrc0, isrc1, isnk0 or isnk1) the current is that output's alone, as a
# tester reads one pin of a part.
proc furrow::calibrate::control {ratios g target restore_vdd {mismatch_off 0} {out_of_range fail} {read mean}} {
    variable codes
    variable outputs
    variable calibration_vdd
    if {[llength $ratios] != $codes} {
        error "furrow: the trim law needs $codes ratios, not [llength $ratios]"
    }
    set last [expr {$codes - 1}]
    set sources [lmap source $outputs {string cat i [string tolower [string range $source 1 end]]}]
    if {$read eq "mean"} {
        set mean "([join [lmap source $outputs {string cat "i($source)"}] { + }]) / [llength $outputs]"
    } elseif {[set at [lsearch -exact $sources $read]] >= 0} {
        set mean "i([lindex $outputs $at])"
    } else {
        error "furrow: the calibration reads mean or one of [join $sources {, }], not $read"
    }
    set lines {}
    lappend lines "* CALIBRATION, written by furrow calibrate (lib/furrow/calibrate.tcl)"
    if {$mismatch_off} {
        lappend lines "alterparam MC_MM_SWITCH=0" "reset"
    }
    lappend lines "alter Vdd dc = $calibration_vdd"
    lappend lines {*}[code_lines 16]
    lappend lines "op"
    if {$out_of_range ni {fail measure}} {
        error "furrow: out_of_range is fail or measure, not $out_of_range"
    }
    set measured [expr {$out_of_range eq "fail" ? "" : ", measured at the end code"}]
    lappend lines "let i_16 = $mean"
    lappend lines "if i_16 le 0" \
        "  echo \"furrow calibrate: no output current at code 16$measured\""
    if {$out_of_range eq "fail"} {
        lappend lines "  quit 1"
    } else {
        lappend lines "  let i_16 = 1e-18"
    }
    lappend lines "end"

    lappend lines "let ratio = vector($codes)"
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines [format "let ratio\[%d\] = %.10g" $code [lindex $ratios $code]]
    }
    lappend lines "let predicted = i_16 * ratio ^ (-$g)"

    # Nearest code, and the code the target needs on a line through codes 0 and 31
    lappend lines "let distance = abs(predicted - $target)" "let best = 0" "let index = 1" \
        "while index < $codes" \
        "  if distance\[index\] lt distance\[best\]" \
        "    let best = index" \
        "  end" \
        "  let index = index + 1" \
        "end"
    lappend lines "let step = (ratio\[0\] - ratio\[$last\]) / $last" \
        "let needed = (ratio\[0\] - (i_16 / $target) ^ (1 / $g)) / step"
    set below [expr {$out_of_range eq "fail" ? "quit 1" : "let best = 0"}]
    set above [expr {$out_of_range eq "fail" ? "quit 1" : "let best = $last"}]
    lappend lines "if needed lt -0.5" \
        "  echo \"furrow calibrate: the target needs code \$&needed, below 0$measured\"" \
        "  $below" \
        "end" \
        "if needed gt [expr {$codes - 0.5}]" \
        "  echo \"furrow calibrate: the target needs code \$&needed, above $last$measured\"" \
        "  $above" \
        "end" \
        "set needed = \"\$&needed\""
    lappend lines "set best = \"\$&best\"" "set i_16 = \"\$&i_16\"" "set law_error = 0" "set simulated = 0"
    foreach offset {-1 0 1} name {below at above} {
        lappend lines "let code = \$best + $offset" "let predicted_$name = 0" \
            "if code ge 0" \
            "  if code le $last" \
            "    let predicted_$name = predicted\[code\]" \
            "  end" \
            "end" \
            "set predicted_$name = \"\$&predicted_$name\""
    }

    # Simulated current at the picked code and its neighbours
    foreach offset {-1 0 1} name {below at above} {
        lappend lines "let code = \$best + $offset" "if code ge 0" "  if code le $last"
        lappend lines {*}[lmap line [code_lines code] {string cat "    " $line}]
        lappend lines "    op" "    let current = $mean"
        if {$offset == 0} {
            lappend lines "    set simulated = \"\$&current\""
        }
        lappend lines "    if current le 0" \
            "      let current = 1e-30" \
            "    end" \
            "    let error = max(\$law_error, abs(\$predicted_$name / current - 1))" \
            "    set law_error = \"\$&error\"" \
            "  end" "end"
    }

    if {$mismatch_off} {
        lappend lines "alterparam MC_MM_SWITCH=1" "reset"
    }
    lappend lines "let code = \$best"
    lappend lines {*}[code_lines code]
    lappend lines "alter Vdd dc = $restore_vdd"
    lappend lines "let law_g = $g" "let trim_needed = \$needed" "let trim_code = \$best" \
        "let i_16_na = \$i_16 * 1e9" \
        "let predicted_na = \$predicted_at * 1e9" \
        "let simulated_na = \$simulated * 1e9" \
        "let law_error_pct = \$law_error * 100" \
        "print trim_code trim_needed law_g i_16_na predicted_na simulated_na law_error_pct"
    return "[join $lines \n]\n"
}

# Control lines that set the trim sources to a code held in a vector or given as a number
proc furrow::calibrate::code_lines {code} {
    variable bits
    set lines {}
    foreach bit $bits {
        set weight [expr {1 << $bit}]
        lappend lines "let gain = floor($code / $weight) - 2 * floor($code / [expr {2 * $weight}])" \
            "alter Etrim$bit gain = \$&gain"
    }
    return $lines
}

# DECK
# A bench deck split at its control block: the circuit lines (title dropped) and the control lines
proc furrow::calibrate::split_bench {path} {
    if {![file readable $path]} {
        error "furrow: bench $path is missing"
    }
    set channel [open $path r]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    set start [lsearch -exact $lines .control]
    set end [lsearch -exact $lines .endc]
    if {$start < 0 || $end < $start} {
        error "furrow: bench $path has no .control block"
    }
    set circuit [lrange $lines 0 $start-1]
    foreach bit {4 3 2 1 0} {
        if {[lsearch -regexp $circuit "^Etrim$bit\\s"] < 0} {
            error "furrow: bench $path drives no trim pin through Etrim$bit"
        }
    }
    return [list [join $circuit \n] [join [lrange $lines $start+1 $end-1] \n]]
}

# Inner nets of a flat extracted block, where signoff names x1/n as x1_n: xdut.xcore.pg becomes xdut.xcore_pg
proc furrow::calibrate::flat_probes {text} {
    set result ""
    while {[regexp -indices {\m(xdut)\.([A-Za-z0-9_]+(?:\.[A-Za-z0-9_]+)+)} $text -> - path]} {
        lassign $path from to
        append result [string range $text 0 $from-1] [string map {. _} [string range $text $from $to]]
        set text [string range $text $to+1 end]
    }
    return $result$text
}

# Deck text: models, netlists, the bench's circuit, the calibration and, with run_bench, the bench's own
# control lines after it. Netlists that define a single subcircuit are a flat extraction, and the bench's
# inner probes are renamed to match.
proc furrow::calibrate::deck {title header netlists bench control run_bench} {
    lassign [split_bench $bench] circuit bench_control
    set text "$title\n"
    append text $header
    set subcircuits 0
    foreach netlist $netlists {
        if {![file readable $netlist]} {
            error "furrow: netlist $netlist is missing"
        }
        set channel [open $netlist r]
        incr subcircuits [regexp -all -line -nocase {^\s*\.subckt\s} [read $channel]]
        close $channel
        append text ".include [file normalize $netlist]\n"
    }
    if {$subcircuits == 1} {
        set circuit [flat_probes $circuit]
        set bench_control [flat_probes $bench_control]
    }
    append text $circuit \n
    append text ".control\n" $control
    if {$run_bench} {
        append text $bench_control \n
    }
    append text ".endc\n.end\n"
    return $text
}

# RESULTS
# Figures printed as "name = number" in an ngspice log; a calibration that printed no trim_code failed,
# and the log's last furrow or error line says why
proc furrow::calibrate::figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            # Tcl's double parser takes nan and inf, which a broken run prints
            if {[furrow::fit::is_number $value]} {
                dict set figures $name $value
            }
        }
    }
    return $figures
}

proc furrow::calibrate::failure {log} {
    set reason ""
    foreach line [split $log \n] {
        if {([regexp {^furrow calibrate: } $line] && ![string match "*measured at the end code*" $line]) ||
                [regexp -nocase {^\s*error\M} $line]} {
            set reason [string trim $line]
        }
    }
    return $reason
}

proc furrow::calibrate::check {figures log where} {
    set reason [failure $log]
    if {$reason ne ""} {
        error "furrow: calibration at $where failed: $reason"
    }
    foreach name {trim_code trim_needed i_16_na predicted_na simulated_na law_error_pct} {
        if {![dict exists $figures $name]} {
            error "furrow: calibration at $where printed no $name"
        }
    }
    return $figures
}

# SIGNOFF COMMAND BENCH
# One corner as signoff hands it over in the environment: the routine and then, unless measure is off, the
# bench's own control lines in one launch in SIGNOFF_DIR. Prints every figure of the run.
proc furrow::calibrate::signoff_run {design g options} {
    variable calibration_vdd
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_PROCESS SIGNOFF_VDD SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "furrow: calibrate --signoff needs $name in the environment"
        }
    }
    if {![file readable $::env(SIGNOFF_HEADER)]} {
        error "furrow: header $::env(SIGNOFF_HEADER) is missing"
    }
    set fit [furrow::fit::load [dict get $options fits] $::env(SIGNOFF_PROCESS)]
    set ratios [ratios $fit $design $calibration_vdd]
    set control [control $ratios $g [dict get $options target] $::env(SIGNOFF_VDD) \
        [expr {[dict get $options mismatch] eq "off"}] measure [dict get $options output]]
    set dir $::env(SIGNOFF_DIR)
    file mkdir $dir
    set deck [deck "furrow calibrate and [file tail [dict get $options signoff]] at $::env(SIGNOFF_CORNER)" \
        ".include [file normalize $::env(SIGNOFF_HEADER)]\n" [list $::env(SIGNOFF_NETLIST)] \
        [dict get $options signoff] $control [expr {[dict get $options measure] eq "on"}]]
    set channel [open [file join $dir calibrate.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # The same compatibility mode as signoff's own deck runs
    set saved $furrow::run::spiceinit
    lappend furrow::run::spiceinit "set ngbehavior=hsa"
    set failed [furrow::run::batch [list [list run $dir {ngspice -b calibrate.sp -o calibrate.log}]] 1]
    set furrow::run::spiceinit $saved
    set log ""
    if {[file readable [file join $dir calibrate.log]]} {
        set channel [open [file join $dir calibrate.log] r]
        set log [read $channel]
        close $channel
    }
    set figures [figures $log]
    check $figures $log $::env(SIGNOFF_CORNER)
    if {[dict exists $failed run]} {
        error "furrow: calibrate --signoff at $::env(SIGNOFF_CORNER): ngspice failed: [dict get $failed run]"
    }
    dict for {name value} $figures {
        puts "$name = $value"
    }
}
