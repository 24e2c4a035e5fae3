package provide furrow 0.1

namespace eval furrow {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

foreach part {ekv lm kit fit run solve outputs netlist size track calibrate model} {
    source [file join [file dirname [info script]] $part.tcl]
}

# Reads a file of ours that sets one variable, in a safe interpreter, and
# returns that variable's value as a dict
proc furrow::read_setting {path name what} {
    set interpreter [interp create -safe]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set failed [catch {$interpreter eval $text} message]
    if {!$failed} {
        set failed [catch {$interpreter eval [list set $name]} value]
        set message "it sets no $name"
    }
    interp delete $interpreter
    if {$failed} {
        error "furrow: $what $path does not read: $message"
    }
    if {[catch {dict size $value}]} {
        error "furrow: $what $path does not set a dict"
    }
    return $value
}

proc furrow::usage {} {
    return {usage: furrow COMMAND ...

commands:
  fit [--kit sky130] [--corners tt,ss,ff,sf,fs] [--out fits/sky130] [--run build/fit] [--jobs N]
      Sweeps the kit's devices with ngspice, one launch per corner, at widths
      picked from the kit's W bins, fits the EKV parameters, lambda tables,
      A_VT, resistor and switch figures, and writes OUT/CORNER.tcl. Fails where a fitted model misses its own sweep
      by more than 5% between 5 nA and 2 uA.
  fit-corner --corner C --run DIR --out FILE [--kit sky130]
      Fits one corner from a run folder whose ngspice run has finished
      (fit runs one of these per corner).
  solve DESIGN --corner C --vdd FROM:TO:STEP [--fits fits/sky130] [--code 16] [--bulk vss|source]
      Solves the reference loop of a design file at one corner's fits and
      prints I_OUT, S, the region of each device and the kept root at each
      supply, for a full reference such as wmf_ref also the current and S of
      every output (isrc0 and isrc1 into 0.5 V, isnk0 and isnk1 from
      V_DD - 0.5 V), then the same as a Tcl dict. --bulk source ties M2's
      bulk to its source, as eq. (13) assumes.
  size SPEC [--fits fits/sky130] [--out cells/NAME]
      Sizes m, m', the unit widths and lengths and the resistor or trim unit
      of a core from a spec file (a plain core, or wmf_ref with the rest of
      its design from the spec's template): screening at the nominal corner
      and supply, then every corner over the supply range for the survivors,
      smallest area first. Writes OUT/design.tcl and OUT/size_report.txt.
  netlist DESIGN [--out PATH]
      Writes the netlists of a design file, with every multi-unit device as
      repeated unit instances: the four cells of a full reference such as
      wmf_ref under the folder PATH (cells/ by default), or a plain core to
      the file PATH (cells/NAME/NAME.spice by default).
  calibrate DESIGN [--netlist FILE] [--corner C ...] [--target 100e-9] [--bench FILE]
                   [--fits fits/sky130] [--run build/calibrate] [--jobs N]
      Simulates the reference at code 16 and 1.5 V at every corner (one ngspice
      launch each, in parallel), picks the code that the trim law
      I(c) = I(16) (R(16) / R(c))^g puts nearest the target, simulates that
      code and its neighbours, and prints I(16), the code, the predicted and
      simulated current and the largest error of the law. A corner is tt, ss,
      ff, sf or fs, or one of them with _res_high or _res_low. The netlist is
      the design's four cells unless --netlist names one file.
  calibrate DESIGN --signoff BENCH [--mismatch off] [--measure off] [--output PIN]
      The same routine as a signoff command bench at one corner: the netlist,
      models and run folder come from SIGNOFF_NETLIST, SIGNOFF_HEADER and
      SIGNOFF_DIR, and the bench's own control lines run at the picked code
      in the same ngspice launch. With --mismatch off the code is picked with
      the kit's mismatch switched off. With --measure off only the routine
      runs, on the bench's circuit. The current is the mean of the four
      outputs, or with --output isrc0 (isrc1, isnk0, isnk1) that pin's alone,
      as a tester reads one pin (also outside --signoff).
  help
      Prints this text.}
}

# The file that a command takes as its first argument
proc furrow::file_argument {arguments command what} {
    set path [lindex $arguments 0]
    if {$path eq "" || [string match --* $path]} {
        error "furrow: $command needs $what\n[usage]"
    }
    return $path
}

# nproc follows OMP_NUM_THREADS, which furrow::run::batch sets to 1 for its jobs, so it is asked without it.
# Otherwise every batch after the first in a process would run one job at a time.
proc furrow::cpu_count {} {
    if {![catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} count] && [string is integer -strict $count] && $count > 0} {
        return $count
    }
    return 1
}

proc furrow::options {arguments defaults} {
    set options $defaults
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {![string match --* $name] || ![dict exists $defaults $key]} {
            error "furrow: unknown option $name\n[usage]"
        }
        if {$value eq ""} {
            error "furrow: option $name needs a value"
        }
        dict set options $key $value
    }
    if {[llength $arguments] % 2} {
        error "furrow: option [lindex $arguments end] needs a value"
    }
    return $options
}

proc furrow::command_fit {arguments} {
    variable root
    set kitname sky130
    if {[set at [lsearch -exact $arguments --kit]] >= 0} {
        set kitname [lindex $arguments $at+1]
    }
    set kit [furrow::kit::get $kitname]
    set options [options $arguments [dict create kit $kitname \
        corners [join [dict get $kit corners] ,] \
        out [file join $root fits $kitname] \
        run [file join $root build fit] \
        jobs [cpu_count]]]
    set corners [split [dict get $options corners] ,]
    foreach corner $corners {
        furrow::kit::check_corner $kit $corner
    }
    if {![string is integer -strict [dict get $options jobs]] || [dict get $options jobs] < 1} {
        error "furrow: --jobs must be a positive count"
    }
    furrow::kit::library $kit

    set started [clock milliseconds]
    set jobs {}
    foreach corner $corners {
        set dir [file normalize [file join [dict get $options run] $corner]]
        furrow::fit::prepare_run $kitname $corner $dir [file join $root fit sweep.sp]
        lappend jobs [list $corner $dir [list ngspice -b sweep.sp -o ngspice.out]]
    }
    set launched [clock milliseconds]
    set failures [furrow::run::batch $jobs [dict get $options jobs]]
    set simulated [clock milliseconds]
    foreach {corner message} $failures {
        error "furrow: ngspice failed at corner $corner: $message"
    }

    # One fitting process per corner, as many at once as ngspice had
    file mkdir [dict get $options out]
    set jobs {}
    foreach corner $corners {
        set dir [file normalize [file join [dict get $options run] $corner]]
        lappend jobs [list $corner $dir [list [info nameofexecutable] [file join $root bin furrow] fit-corner \
            --kit $kitname --corner $corner --run $dir --out [file join $dir $corner.tcl]]]
    }
    set failures [furrow::run::batch $jobs [dict get $options jobs]]
    foreach {corner message} $failures {
        error $message
    }
    # Nothing is written to the output folder unless every corner passed
    set fits {}
    foreach corner $corners {
        set dir [file normalize [file join [dict get $options run] $corner]]
        lappend fits $corner [furrow::fit::load $dir $corner]
    }
    foreach corner $corners {
        set dir [file normalize [file join [dict get $options run] $corner]]
        file copy -force [file join $dir $corner.tcl] [file join [dict get $options out] $corner.tcl]
    }
    set finished [clock milliseconds]
    puts [format "furrow fit: %d corners, %d ngspice launches (%d at once), simulation %.1f s, fitting %.1f s, %.1f s in all" \
        [llength $corners] [llength $jobs] [expr {min([dict get $options jobs], [llength $jobs])}] \
        [expr {($simulated - $launched) / 1000.0}] [expr {($finished - $simulated) / 1000.0}] \
        [expr {($finished - $started) / 1000.0}]]
    foreach {corner fit} $fits {
        set worst 0.0
        set where ""
        dict for {device spec} [dict get $fit mos] {
            dict for {w lengths} [dict get $spec widths] {
                dict for {l result} [dict get $lengths lengths] {
                    set error [dict get $result worst error]
                    if {abs($error) >= abs($worst)} {
                        set worst $error
                        set where "$device W=$w L=$l"
                    }
                }
            }
        }
        puts [format "  %s: worst model error %+.2f%% (%s), written to %s" $corner [expr {100.0 * $worst}] \
            $where [file join [dict get $options out] $corner.tcl]]
    }
}

proc furrow::command_fit_corner {arguments} {
    set options [options $arguments [dict create kit sky130 corner "" run "" out ""]]
    foreach key {corner run out} {
        if {[dict get $options $key] eq ""} {
            error "furrow: fit-corner needs --$key"
        }
    }
    set corner [dict get $options corner]
    set fit [furrow::fit::collect [dict get $options kit] $corner [dict get $options run]]
    furrow::fit::write_fit $fit [dict get $options out]
}

proc furrow::command_solve {arguments} {
    variable root
    set path [file_argument $arguments solve "a design file"]
    set options [options [lrange $arguments 1 end] [dict create corner "" vdd "" \
        fits [file join $root fits sky130] code 16 bulk vss]]
    foreach key {corner vdd} {
        if {[dict get $options $key] eq ""} {
            error "furrow: solve needs --$key"
        }
    }
    set range [split [dict get $options vdd] :]
    if {[llength $range] != 3} {
        error "furrow: --vdd takes FROM:TO:STEP, not [dict get $options vdd]"
    }
    foreach value $range {
        if {![string is double -strict $value]} {
            error "furrow: --vdd takes numbers, not [dict get $options vdd]"
        }
    }
    lassign $range from to step
    if {$step <= 0.0 || $to < $from} {
        error "furrow: --vdd needs FROM <= TO and a positive STEP"
    }
    set code [dict get $options code]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "furrow: --code must be 0 to 31"
    }

    set design [furrow::solve::load_design $path]
    set fit [furrow::fit::load [dict get $options fits] [dict get $options corner]]
    set started [clock milliseconds]
    set solver_options [furrow::solve::options $fit $design code $code bulk [dict get $options bulk]]
    set points [furrow::solve::sweep $fit $design $from $to $step $solver_options]
    set outputs {}
    if {[furrow::outputs::present $design]} {
        set outputs [furrow::outputs::sweep $fit $design $from $to $step $solver_options \
            [dict get [lindex $points 0] i_out]]
    }
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]

    puts [format "%-6s %-10s %-9s %-6s %s" "V_DD" "I_OUT (nA)" "S" "root" "regions"]
    foreach point $points {
        puts [format "%-6s %-10.3f %-9.5f %-6s %s" [dict get $point vdd] [expr {[dict get $point i_out] * 1e9}] \
            [dict get $point s] [dict get $point root] [dict get $point regions]]
    }
    if {[llength $outputs] > 0} {
        puts ""
        puts [format "Outputs: isrc0 and isrc1 into %g V, isnk0 and isnk1 from V_DD - %g V" \
            $furrow::outputs::source_pin $furrow::outputs::sink_pin]
        set header [list [format %-6s V_DD]]
        foreach {pin group} $furrow::outputs::pins {
            lappend header [format "%-10s %-9s" "$pin (nA)" S]
        }
        puts [string trimright [join $header " "]]
        foreach point $outputs {
            set line [list [format %-6s [dict get $point vdd]]]
            foreach {pin group} $furrow::outputs::pins {
                lappend line [format "%-10.3f %-9.5f" [expr {[dict get $point outputs $pin i_out] * 1e9}] \
                    [dict get $point outputs $pin s]]
            }
            puts [string trimright [join $line " "]]
        }
    }
    puts [format "R = %.4g Ohm at code %d, corner %s, M2 bulk at %s, %.1f s" \
        [dict get $solver_options resistance] $code [dict get $options corner] [dict get $options bulk] $seconds]
    set solution [dict create corner [dict get $options corner] resistance [dict get $solver_options resistance] points $points]
    if {[llength $outputs] > 0} {
        dict set solution outputs [lmap point $outputs {dict create vdd [dict get $point vdd] outputs [dict get $point outputs]}]
    }
    puts [list set solution $solution]
}

proc furrow::command_size {arguments} {
    variable root
    set path [file_argument $arguments size "a spec file"]
    set spec [furrow::size::load_spec $path]
    set options [options [lrange $arguments 1 end] [dict create fits [file join $root fits sky130] \
        out [file join $root cells [dict get $spec cell]]]]
    set started [clock milliseconds]
    set result [furrow::size::search $spec [dict get $options fits]]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set out [dict get $options out]
    set shown [string map [list "$root/" ""] [file normalize [dict get $options fits]]]
    furrow::size::write_design $result $path $shown [file join $out design.tcl]
    set report [furrow::size::format_report $result $path]
    set channel [open [file join $out size_report.txt] w]
    puts $channel $report
    close $channel
    puts $report
    puts [format "furrow size: %.1f s, design written to %s" $seconds [file join $out design.tcl]]
}

proc furrow::command_netlist {arguments} {
    variable root
    set path [file_argument $arguments netlist "a design file"]
    set design [furrow::solve::load_design $path]
    set cell [dict get $design cell]
    set default [expr {[dict exists $design arrays] ? [file join $root cells] : [file join $root cells $cell $cell.spice]}]
    set options [options [lrange $arguments 1 end] [dict create out $default]]
    puts [furrow::netlist::write $design $path [dict get $options out]]
}

# Corner names of calibrate: a process, or a process at a resistor corner
proc furrow::parse_corner {name} {
    if {![regexp {^(tt|ss|ff|sf|fs)(?:_res_(high|low))?$} $name -> process res]} {
        error "furrow: unknown corner $name (tt, ss, ff, sf or fs, with _res_high or _res_low or without)"
    }
    return [list $process [expr {$res eq "" ? "nom" : $res}]]
}

proc furrow::command_calibrate {arguments} {
    variable root
    set path [file_argument $arguments calibrate "a design file"]
    set rest [lrange $arguments 1 end]

    # --corner may repeat
    set corners {}
    while {[set at [lsearch -exact $rest --corner]] >= 0} {
        set value [lindex $rest $at+1]
        if {$value eq "" || [string match --* $value]} {
            error "furrow: option --corner needs a value"
        }
        lappend corners {*}[split $value ,]
        set rest [lreplace $rest $at $at+1]
    }
    set options [options $rest [dict create netlist "" target 100e-9 bench [file join $root benches wmf_ref dc.sp] \
        fits [file join $root fits sky130] run [file join $root build calibrate] jobs [cpu_count] \
        signoff "" mismatch on measure on output mean]]
    if {![string is double -strict [dict get $options target]] || [dict get $options target] <= 0} {
        error "furrow: --target must be a positive current"
    }
    foreach key {mismatch measure} {
        if {[dict get $options $key] ni {on off}} {
            error "furrow: --$key is on or off"
        }
    }
    if {[dict get $options output] ni {mean isrc0 isrc1 isnk0 isnk1}} {
        error "furrow: --output is mean, isrc0, isrc1, isnk0 or isnk1, not [dict get $options output]"
    }
    if {[dict get $options measure] eq "off" && [dict get $options signoff] eq ""} {
        error "furrow: --measure off applies to a --signoff run"
    }
    set design [furrow::solve::load_design $path]
    if {![dict exists $design trim]} {
        error "furrow: $path has no trim to calibrate"
    }
    set kit [furrow::kit::get sky130]
    set tt_fit [furrow::fit::load [dict get $options fits] tt]

    # A bench measures the part whatever the solver makes of its design. Where the solver finds no
    # operating point (a broken design), g falls back to 1, the weak-inversion value, and the run says so.
    if {[dict get $options signoff] ne ""} {
        if {[llength $corners] > 0} {
            error "furrow: --signoff takes its corner from SIGNOFF_PROCESS, not --corner"
        }
        if {[catch {furrow::calibrate::exponent $tt_fit $design} g]} {
            puts "furrow calibrate: g = 1, since the solver finds no operating point of $path: $g"
            set g 1.0
        }
        furrow::calibrate::signoff_run $design $g $options
        return
    }
    set g [furrow::calibrate::exponent $tt_fit $design]

    if {[llength $corners] == 0} {
        set corners [dict get $kit corners]
    }
    if {[dict get $options netlist] ne ""} {
        set netlists [list [dict get $options netlist]]
    } else {
        set netlists [lmap cell {wmf_core wmf_trim wmf_sink wmf_ref} {file join $root cells $cell $cell.spice}]
    }
    set jobs {}
    foreach corner $corners {
        lassign [parse_corner $corner] process res
        set fit [furrow::fit::load [dict get $options fits] $process]
        set ratios [furrow::calibrate::ratios $fit $design $furrow::calibrate::calibration_vdd]
        set control [furrow::calibrate::control $ratios $g [dict get $options target] \
            $furrow::calibrate::calibration_vdd 0 fail [dict get $options output]]
        set deck [furrow::calibrate::deck "furrow calibrate at $corner" [furrow::kit::header $kit $process $res] \
            $netlists [dict get $options bench] $control 0]
        set dir [file normalize [file join [dict get $options run] $corner]]
        file delete -force $dir
        file mkdir $dir
        set channel [open [file join $dir deck.sp] w]
        puts -nonewline $channel $deck
        close $channel
        lappend jobs [list $corner $dir {ngspice -b deck.sp -o ngspice.out}]
    }
    set failed [furrow::run::batch $jobs [dict get $options jobs]]

    set rows {}
    set problems {}
    foreach job $jobs {
        lassign $job corner dir
        set log ""
        if {[file readable [file join $dir ngspice.out]]} {
            set channel [open [file join $dir ngspice.out] r]
            set log [read $channel]
            close $channel
        }
        if {[catch {furrow::calibrate::check [furrow::calibrate::figures $log] $log $corner} figures]} {
            if {[dict exists $failed $corner] && [furrow::calibrate::failure $log] eq ""} {
                set figures "furrow: calibration at $corner failed: ngspice: [dict get $failed $corner]"
            }
            lappend problems $figures
            continue
        }
        lappend rows [format "%-13s %10.3f %5d %13.3f %13.3f %10.3f" $corner [dict get $figures i_16_na] \
            [expr {int(round([dict get $figures trim_code]))}] [dict get $figures predicted_na] \
            [dict get $figures simulated_na] [dict get $figures law_error_pct]]
    }
    puts [format "%-13s %10s %5s %13s %13s %10s" corner "I(16) nA" code "predicted nA" "simulated nA" "law err %"]
    puts [join $rows \n]
    puts [format "g = %.4f from the solver at tt, 1.5 V, codes 15 to 17; target %.4g A" $g [dict get $options target]]
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
}

proc furrow::main {arguments} {
    set command [lindex $arguments 0]
    switch -- $command {
        fit {
            command_fit [lrange $arguments 1 end]
        }
        fit-corner {
            command_fit_corner [lrange $arguments 1 end]
        }
        solve {
            command_solve [lrange $arguments 1 end]
        }
        size {
            command_size [lrange $arguments 1 end]
        }
        netlist {
            command_netlist [lrange $arguments 1 end]
        }
        calibrate {
            command_calibrate [lrange $arguments 1 end]
        }
        help - "" - --help - -h {
            puts [usage]
        }
        default {
            error "furrow: unknown command $command\n[usage]"
        }
    }
}
