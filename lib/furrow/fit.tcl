namespace eval furrow::fit {
    # gm n U_T / I_D where the forward inversion coefficient is ln(2)^2
    variable vt_ratio [expr {(1.0 - exp(-log(2.0))) / log(2.0)}]
}

# RUN FOLDER
proc furrow::fit::prepare_run {kitname corner dir deck} {
    set kit [furrow::kit::get $kitname]
    furrow::kit::check_corner $kit $corner
    file mkdir $dir
    foreach name [list sweep.dat res.dat pairs.dat ngspice.out $corner.tcl] {
        file delete [file join $dir $name]
    }
    set channel [open [file join $dir corner.lib] w]
    puts $channel "* Written by furrow fit (lib/furrow/fit.tcl)"
    puts -nonewline $channel [furrow::kit::header $kit $corner nom 1]
    close $channel
    set map [furrow::kit::write_devices $kit $corner [file join $dir devices.sp]]
    set channel [open [file join $dir map.tcl] w]
    puts $channel [list set map $map]
    close $channel
    file copy -force $deck [file join $dir sweep.sp]
    return $map
}

# NGSPICE OUTPUT
# Tcl's own double parser takes nan and inf, which ngspice can print.
proc furrow::fit::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# Reads a wrdata file. Header lines must name exactly the expected columns,
# and every other line must hold that many numbers.
proc furrow::fit::read_table {path columns what} {
    if {![file exists $path]} {
        error "furrow: $what: output $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set headers 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "furrow: $what: unreadable line $number of $path"
        }
        # A nan or inf in the first field is a bad data line, not a header
        set first [lindex $line 0]
        if {![is_number $first] && ![string is double -strict $first]} {
            if {$count != [llength $columns] || [string tolower [lrange $line 1 end]] ne [string tolower [lrange $columns 1 end]]} {
                error "furrow: $what: unexpected header at line $number of $path"
            }
            incr headers
            continue
        }
        if {$count != [llength $columns]} {
            error "furrow: $what: line $number of $path has $count fields, expected [llength $columns]"
        }
        foreach value $line {
            if {![is_number $value]} {
                error "furrow: $what: line $number of $path holds '$value'"
            }
        }
        lappend rows $line
    }
    if {$headers == 0} {
        error "furrow: $what: $path has no header"
    }
    if {[llength $rows] == 0} {
        error "furrow: $what: $path holds no data"
    }
    return $rows
}

proc furrow::fit::grid_index {value from step count what} {
    set position [expr {($value - $from) / $step}]
    set index [expr {int(round($position))}]
    if {abs($position - $index) > 1e-3 || $index < 0 || $index >= $count} {
        error "furrow: $what: value $value is off the sweep grid"
    }
    return $index
}

# Reads sweep.dat into one flat list of currents per probe column,
# indexed ((vsb * n_vds) + vds) * n_vgs + vgs.
proc furrow::fit::read_sweep {path probes corner} {
    set grid [furrow::kit::grid]
    set vgs [furrow::kit::points [dict get $grid vgs]]
    set vds [furrow::kit::points [dict get $grid vds]]
    set vsb [furrow::kit::points [dict get $grid vsb]]
    set n_vgs [llength $vgs]
    set n_vds [llength $vds]
    set n_vsb [llength $vsb]
    set rows [read_table $path [list v-sweep {*}$probes] "sweep at $corner"]
    set expected [expr {$n_vgs * $n_vds * $n_vsb}]
    if {[llength $rows] != $expected} {
        error "furrow: sweep at $corner: $path has [llength $rows] points, expected $expected"
    }
    set count [expr {[llength $probes] - 2}]
    set columns [lrepeat $count {}]
    set index 0
    foreach row $rows {
        set i_vgs [grid_index [lindex $row 0] [lindex $vgs 0] [lindex [dict get $grid vgs] 2] $n_vgs "sweep at $corner"]
        set i_vsb [grid_index [expr {-[lindex $row 1]}] [lindex $vsb 0] [lindex [dict get $grid vsb] 2] $n_vsb "sweep at $corner"]
        set i_vds [grid_index [lindex $row 2] [lindex $vds 0] [lindex [dict get $grid vds] 2] $n_vds "sweep at $corner"]
        if {($i_vsb * $n_vds + $i_vds) * $n_vgs + $i_vgs != $index} {
            error "furrow: sweep at $corner: point [expr {$index + 1}] of $path is out of order"
        }
        set k 0
        foreach value [lrange $row 3 end] {
            lset columns $k end+1 $value
            incr k
        }
        incr index
    }
    return [dict create vgs $vgs vds $vds vsb $vsb columns $columns]
}

proc furrow::fit::slice {sweep column i_vsb i_vds sign} {
    set n_vgs [llength [dict get $sweep vgs]]
    set n_vds [llength [dict get $sweep vds]]
    set start [expr {($i_vsb * $n_vds + $i_vds) * $n_vgs}]
    set values [lrange [lindex [dict get $sweep columns] $column] $start [expr {$start + $n_vgs - 1}]]
    return [lmap value $values {expr {$sign * $value}}]
}

# Linear interpolation of y over an ascending x
proc furrow::fit::interpolate {xs ys x} {
    lassign [furrow::ekv::bracket $xs $x] j fraction
    return [expr {(1.0 - $fraction) * [lindex $ys $j] + $fraction * [lindex $ys $j+1]}]
}

# The same, carried on along the end segments beyond the ends of x
proc furrow::fit::extend {xs ys x} {
    if {$x < [lindex $xs 0]} {
        set slope [expr {([lindex $ys 1] - [lindex $ys 0]) / ([lindex $xs 1] - [lindex $xs 0])}]
        return [expr {[lindex $ys 0] + $slope * ($x - [lindex $xs 0])}]
    }
    if {$x > [lindex $xs end]} {
        set slope [expr {([lindex $ys end] - [lindex $ys end-1]) / ([lindex $xs end] - [lindex $xs end-1])}]
        return [expr {[lindex $ys end] + $slope * ($x - [lindex $xs end])}]
    }
    return [interpolate $xs $ys $x]
}

# STARTING POINT
# n from the steepest gm/I, V_T where gm n U_T / I falls to its value at
# ic = ln(2)^2, and I_s from the current there.
proc furrow::fit::starting_point {vgs currents u_t what} {
    variable vt_ratio
    set count [llength $vgs]
    set best 0.0
    set best_index -1
    set ratios [lrepeat $count 0.0]
    for {set i 1} {$i < $count - 1} {incr i} {
        set below [lindex $currents $i-1]
        set above [lindex $currents $i+1]
        set here [lindex $currents $i]
        if {$below <= 1e-12 || $above <= 1e-12 || $here > 1e-5} {
            continue
        }
        set ratio [expr {(log($above) - log($below)) / ([lindex $vgs $i+1] - [lindex $vgs $i-1])}]
        lset ratios $i $ratio
        if {$ratio > $best} {
            set best $ratio
            set best_index $i
        }
    }
    if {$best_index < 0} {
        error "furrow: $what: no subthreshold region in the sweep"
    }
    set n [expr {1.0 / ($u_t * $best)}]
    set vt ""
    for {set i $best_index} {$i < $count - 1} {incr i} {
        set scaled [expr {[lindex $ratios $i] * $n * $u_t}]
        if {$scaled <= $vt_ratio} {
            set previous [expr {[lindex $ratios $i-1] * $n * $u_t}]
            set fraction [expr {($previous - $vt_ratio) / ($previous - $scaled)}]
            set vt [expr {[lindex $vgs $i-1] + $fraction * ([lindex $vgs $i] - [lindex $vgs $i-1])}]
            break
        }
    }
    if {$vt eq ""} {
        error "furrow: $what: the sweep does not reach moderate inversion"
    }
    set current [expr {exp([interpolate $vgs [lmap c $currents {expr {log(max($c, 1e-300))}}] $vt])}]
    return [list $vt $n [expr {$current / log(2.0) ** 2}]]
}

# n_ic is held between -0.35 and 0.15. A larger drift spreads the table's
# inversion levels too far apart in V_GS for linear interpolation.
proc furrow::fit::unpack {p n0 u_t v_ref} {
    lassign $p vt0 gamma log_phi log_is root_theta n_ic
    return [dict create u_t $u_t v_ref $v_ref vt0 $vt0 n0 $n0 \
        gamma $gamma phi [expr {exp($log_phi)}] is [expr {exp($log_is)}] theta [expr {$root_theta ** 2}] \
        n_ic [expr {0.25 * tanh($n_ic) - 0.1}]]
}

# ln(I_model / I_sim) at every point. This is furrow::ekv::core written out with the same operations in the
# same order, so that the fits stay the same to the last bit. The fit calls it several hundred times per
# device on a few hundred points, where the calls and dict reads of the core took most of the fitter's time.
# The terms that depend on V_SB alone are taken once per V_SB. tests/fit.test holds it to the core.
proc furrow::fit::log_residuals {points n0 u_t v_ref p} {
    lassign $p vt0 gamma log_phi log_is root_theta n_ic_raw
    set phi [expr {exp($log_phi)}]
    set is [expr {exp($log_is)}]
    set theta [expr {$root_theta ** 2}]
    set n_ic [expr {0.25 * tanh($n_ic_raw) - 0.1}]
    set reverse [expr {$v_ref / $u_t}]
    set residuals {}
    set last_vsb ""
    foreach {vgs vsb current} $points {
        if {$vsb != $last_vsb} {
            set vt [expr {$vt0 + $gamma * (sqrt($phi + $vsb) - sqrt($phi))}]
            set n [expr {1.0 + ($n0 - 1.0) * sqrt($phi / ($phi + $vsb))}]
            set specific [expr {$is * $n / $n0}]
            set last_vsb $vsb
        }
        set half [expr {($vgs - $vt) / ($n * $u_t) / 2.0}]
        set soft [expr {$half > 35.0 ? $half : ($half < -35.0 ? exp($half) : log(1.0 + exp($half)))}]
        set forward [expr {($vgs - $vt) / ($n * (1.0 + $soft * $soft) ** $n_ic * $u_t)}]
        set half [expr {$forward / 2.0}]
        set soft [expr {$half > 35.0 ? $half : ($half < -35.0 ? exp($half) : log(1.0 + exp($half)))}]
        set ic [expr {$soft * $soft}]
        set half [expr {($forward - $reverse) / 2.0}]
        set soft [expr {$half > 35.0 ? $half : ($half < -35.0 ? exp($half) : log(1.0 + exp($half)))}]
        set id [expr {$specific * ($ic - $soft * $soft) / (1.0 + $theta * 2.0 * $n * $u_t * sqrt($ic))}]
        if {$id <= 0.0} {
            error "furrow: model current not positive"
        }
        lappend residuals [expr {log($id / $current)}]
    }
    return $residuals
}

proc furrow::fit::indices {list} {
    set result {}
    for {set i 0} {$i < [llength $list]} {incr i} {
        lappend result $i
    }
    return $result
}

# Geometric list of inversion coefficients
proc furrow::fit::ic_list {range} {
    lassign $range low high per_decade
    set count [expr {int(round(log10($high / $low) * $per_decade))}]
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [format %.4g [expr {$low * 10.0 ** (double($i) / $per_decade)}]]
    }
    return $values
}

# MOS FIT
# One device at one length: the EKV core on the saturated sweep at v_ref and
# every V_SB, the lambda table, then the check over the whole grid.
proc furrow::fit::fit_mos {sweep column polarity w l corner device} {
    set grid [furrow::kit::grid]
    set u_t [furrow::ekv::thermal_voltage [dict get $grid temp]]
    set v_ref [dict get $grid v_ref]
    set sign [expr {$polarity eq "n" ? 1.0 : -1.0}]
    set vgs [dict get $sweep vgs]
    set vds_grid [dict get $sweep vds]
    set vsb_grid [dict get $sweep vsb]
    set ref_index [lsearch -real $vds_grid $v_ref]
    set what "$device W=$w L=$l at $corner"

    # STARTING POINT
    set first [slice $sweep $column 0 $ref_index $sign]
    set last [slice $sweep $column [expr {[llength $vsb_grid] - 1}] $ref_index $sign]
    lassign [starting_point $vgs $first $u_t $what] vt0 n0 is
    set vt_last [lindex [starting_point $vgs $last $u_t $what] 0]
    set phi 0.8
    set top [lindex $vsb_grid end]
    set gamma [expr {max(0.01, ($vt_last - $vt0) / (sqrt($phi + $top) - sqrt($phi)))}]
    set start [list $vt0 $gamma [expr {log($phi)}] [expr {log($is)}] 0.5 0.4236]

    # SATURATED POINTS
    set points {}
    foreach vsb $vsb_grid i_vsb [indices $vsb_grid] {
        foreach v $vgs current [slice $sweep $column $i_vsb $ref_index $sign] {
            if {$current >= [dict get $grid fit_low] && $current <= [dict get $grid fit_high]} {
                lappend points $v $vsb $current
            }
        }
    }
    if {[llength $points] < 30} {
        error "furrow: $what: too few points between [dict get $grid fit_low] and [dict get $grid fit_high] A"
    }
    # n0 stays at the steepest subthreshold slope, so that it is the kit's weak-inversion slope factor
    lassign [furrow::lm::minimise [list furrow::fit::log_residuals $points $n0 $u_t $v_ref] $start [dict get $grid iterations]] best
    set fitted [unpack $best $n0 $u_t $v_ref]
    set core_worst 0.0
    foreach r [log_residuals $points $n0 $u_t $v_ref $best] {
        set core_worst [expr {max($core_worst, abs(exp($r) - 1.0))}]
    }

    # ROUNDED PARAMETERS
    set result [dict create]
    foreach key {vt0 n0 gamma phi is theta n_ic} {
        dict set result $key [format %.6g [dict get $fitted $key]]
    }
    set n0 [dict get $result n0]
    dict set result k [format %.6g [expr {[dict get $result is] / (2.0 * $n0 * $u_t * $u_t * $w / $l)}]]
    dict set result is_square [format %.6g [expr {[dict get $result is] * $l / $w}]]
    # Inversion levels just past the sweep's ends take the sweep carried on
    # straight, so that the points at the ends interpolate between true levels
    set vgs_range [list [expr {[lindex $vgs 0] - 0.3}] [expr {[lindex $vgs end] + 0.3}]]
    dict set result vgs_range $vgs_range
    dict set result core_error [format %.4f $core_worst]
    set model [dict merge $result [dict create u_t $u_t v_ref $v_ref]]

    # LAMBDA TABLE
    set table_vds [dict get $grid table_vds]
    set table_index [lmap v $table_vds {lsearch -real $vds_grid $v}]
    if {-1 in $table_index} {
        error "furrow: the lambda table's V_DS list is not on the sweep grid"
    }
    set table_ref [lsearch -real $table_vds $v_ref]
    # The inversion levels span every point that the check reads, in whole decades
    set ic_low 1e300
    set ic_high 0.0
    foreach vsb $vsb_grid i_vsb [indices $vsb_grid] {
        foreach i_vds [list 0 $ref_index [expr {[llength $vds_grid] - 1}]] {
            foreach v $vgs current [slice $sweep $column $i_vsb $i_vds $sign] {
                if {$current >= [dict get $grid check_low] && $current <= [dict get $grid check_high]} {
                    set ic [lindex [furrow::ekv::core $model $v $v_ref $vsb] 1]
                    set ic_low [expr {min($ic_low, $ic)}]
                    set ic_high [expr {max($ic_high, $ic)}]
                }
            }
        }
    }
    if {$ic_high == 0.0} {
        error "furrow: $what: no point of the sweep lies between [dict get $grid check_low] and [dict get $grid check_high] A"
    }
    set ic_values [ic_list [list [expr {10.0 ** floor(log10($ic_low))}] [expr {10.0 ** ceil(log10($ic_high))}] [dict get $grid ic_per_decade]]]
    set anchors {}
    set values {}
    foreach vsb $vsb_grid i_vsb [indices $vsb_grid] {
        set logs_by_vds {}
        foreach j $table_index {
            lappend logs_by_vds [lmap c [slice $sweep $column $i_vsb $j $sign] {expr {log(max($c, 1e-18))}}]
        }
        set anchor_row {}
        set value_rows {}
        foreach ic $ic_values {
            set v [furrow::ekv::gate_for_ic $model $ic $vsb {*}$vgs_range]
            set logs [lmap row $logs_by_vds {extend $vgs $row $v}]
            lappend anchor_row [format %.7g [lindex $logs $table_ref]]
            set row {}
            for {set j 0} {$j < [llength $table_vds] - 1} {incr j} {
                set step [expr {[lindex $table_vds $j+1] - [lindex $table_vds $j]}]
                lappend row [format %.5g [expr {([lindex $logs $j+1] - [lindex $logs $j]) / $step}]]
            }
            lappend value_rows $row
        }
        lappend anchors $anchor_row
        lappend values $value_rows
    }
    dict set result lambda [dict create vds $table_vds vsb $vsb_grid ic $ic_values anchor $anchors values $values]

    # CHECK
    set prepared [furrow::ekv::prepare [dict merge $result [dict create u_t $u_t v_ref $v_ref]]]
    set worst 0.0
    set worst_point {}
    foreach vsb $vsb_grid i_vsb [indices $vsb_grid] {
        foreach vds $vds_grid i_vds [indices $vds_grid] {
            foreach v $vgs current [slice $sweep $column $i_vsb $i_vds $sign] {
                if {$current < [dict get $grid check_low] || $current > [dict get $grid check_high]} {
                    continue
                }
                set error [expr {[furrow::ekv::drain_current $prepared $v $vds $vsb] / $current - 1.0}]
                if {abs($error) > abs($worst)} {
                    set worst $error
                    set worst_point [list $v $vds $vsb $current]
                }
            }
        }
    }
    if {$worst_point eq ""} {
        error "furrow: $what: no point of the sweep lies between [dict get $grid check_low] and [dict get $grid check_high] A"
    }
    lassign $worst_point v vds vsb current
    dict set result worst [dict create error [format %.4f $worst] vgs $v vds $vds vsb $vsb current [format %.4g $current]]
    if {abs($worst) > [dict get $grid tolerance]} {
        error [format "furrow: %s: the fitted model misses the simulated I_D by %.1f%% at V_GS=%g V, V_DS=%g V, V_SB=%g V (ngspice %.4g A)" \
            $what [expr {100.0 * $worst}] $v $vds $vsb $current]
    }
    return $result
}

# SWITCH
proc furrow::fit::fit_switch {sweep column spec corner device} {
    set grid [furrow::kit::grid]
    set vgs [dict get $sweep vgs]
    set ref_index [lsearch -real [dict get $sweep vds] [dict get $grid v_ref]]
    set table {}
    foreach i_vsb [lsearch -all [lrepeat [llength [dict get $sweep vsb]] x] x] {
        set currents [slice $sweep $column $i_vsb $ref_index -1.0]
        set row {}
        foreach v [dict get $spec vgs] {
            set current [lindex $currents [lsearch -real $vgs $v]]
            if {$current <= 0.0} {
                error "furrow: $device at $corner: no on current at V_GS=$v V"
            }
            lappend row [format %.5g [expr {[dict get $spec vds] / $current}]]
        }
        lappend table $row
    }
    return [dict create w [dict get $spec w] l [dict get $spec l] vds [dict get $spec vds] \
        vgs [dict get $spec vgs] vsb [dict get $sweep vsb] r_on $table]
}

# RESISTOR
# R = r_ends + r_length L by least squares over the lengths of one width.
proc furrow::fit::fit_res {resistances volts corner device} {
    set grid [furrow::kit::grid]
    set result [dict create]
    dict for {width pairs} $resistances {
        set count 0
        set sx 0.0
        set sy 0.0
        set sxx 0.0
        set sxy 0.0
        foreach {l r} $pairs {
            incr count
            set sx [expr {$sx + $l}]
            set sy [expr {$sy + $r}]
            set sxx [expr {$sxx + $l * $l}]
            set sxy [expr {$sxy + $l * $r}]
        }
        if {$count < 2} {
            error "furrow: $device W=$width at $corner: fewer than two lengths"
        }
        set slope [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
        set ends [expr {($sy - $slope * $sx) / $count}]
        foreach {l r} $pairs {
            set error [expr {($ends + $slope * $l) / $r - 1.0}]
            if {abs($error) > [dict get $grid res_tolerance]} {
                error [format "furrow: %s W=%s at %s: the fitted line misses the simulated R by %.2f%% at L=%s um" \
                    $device $width $corner [expr {100.0 * $error}] $l]
            }
        }
        dict set result $width [dict create r_length [format %.6g $slope] r_ends [format %.6g $ends] \
            sheet [format %.6g [expr {$slope * $width}]] head [format %.6g [expr {$ends / 2.0}]]]
    }
    return $result
}

# MISMATCH
# A_VT of a pair is sigma(V_GS1 - V_GS2) sqrt(W L) in V um.
proc furrow::fit::fit_pairs {differences w l device corner} {
    set count [llength $differences]
    if {$count < 10} {
        error "furrow: A_VT of $device at $corner: only $count pair samples"
    }
    set mean 0.0
    foreach d $differences {
        set mean [expr {$mean + $d / $count}]
    }
    set sum 0.0
    foreach d $differences {
        set sum [expr {$sum + ($d - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    # Below a nanovolt the draws did not change the devices
    if {$sigma < 1e-9} {
        error "furrow: A_VT of $device at $corner: the pairs show no mismatch"
    }
    return [dict create avt [format %.5g [expr {$sigma * sqrt($w * $l)}]] sigma [format %.5g $sigma] \
        samples $count w $w l $l]
}

# COLLECT ONE CORNER
proc furrow::fit::collect {kitname corner dir} {
    set kit [furrow::kit::get $kitname]
    furrow::kit::check_corner $kit $corner
    set grid [furrow::kit::grid]
    set map_file [file join $dir map.tcl]
    if {![file exists $map_file]} {
        error "furrow: corner $corner: run folder $dir has no map.tcl"
    }
    source $map_file

    # A model that fails ngspice's parameter check ends the run's analyses, though ngspice exits cleanly
    set log [file join $dir ngspice.out]
    if {[file readable $log]} {
        set channel [open $log r]
        set text [read $channel]
        close $channel
        if {[regexp {model x[mq](\d+):(\S+)\s*\n\s*Fatal: ([^\n]*)} $text -> index model message]} {
            lassign [lindex $map [expr {$index - 1}]] source kind device key
            set where [expr {$kind eq "mos" && $source eq "sweep" ? "W=[lindex $key 0] L=[lindex $key 1]" : $key}]
            error "furrow: ngspice stopped at corner $corner on the kit's model of $device $where ($model): [string trim $message]"
        }
        if {[regexp -line {^\s*Fatal[^\n]*} $text line]} {
            error "furrow: ngspice stopped at corner $corner: [string trim $line]"
        }
    }

    set sweep_probes {v(b) v(d)}
    set res_probes {}
    set pair_probes {}
    set index 0
    foreach entry $map {
        incr index
        switch [lindex $entry 0] {
            sweep {lappend sweep_probes "vm$index#branch"}
            res {lappend res_probes "vm$index#branch"}
            pair {lappend pair_probes "v(q$index)"}
        }
    }

    set sweep [read_sweep [file join $dir sweep.dat] $sweep_probes $corner]
    set fit [dict create kit $kitname corner $corner temp [dict get $grid temp] \
        u_t [format %.6g [furrow::ekv::thermal_voltage [dict get $grid temp]]] v_ref [dict get $grid v_ref]]

    # MOS AND SWITCHES
    set column 0
    foreach entry $map {
        lassign $entry source kind device key
        if {$source ne "sweep"} {
            continue
        }
        if {$kind eq "mos"} {
            set polarity [dict get $kit mos $device polarity]
            lassign $key w l
            dict set fit mos $device polarity $polarity
            dict set fit mos $device widths $w lengths $l [fit_mos $sweep $column $polarity $w $l $corner $device]
        } else {
            dict set fit switch $device [fit_switch $sweep $column [dict get $kit switch $device] $corner $device]
        }
        incr column
    }

    # RESISTORS
    set rows [read_table [file join $dir res.dat] [list scale {*}$res_probes] "resistors at $corner"]
    if {[llength $rows] != 1} {
        error "furrow: resistors at $corner: expected one operating point, found [llength $rows]"
    }
    set currents [lrange [lindex $rows 0] 1 end]
    set k 0
    set resistances [dict create]
    foreach entry $map {
        lassign $entry source kind device key
        if {$source ne "res"} {
            continue
        }
        set current [expr {abs([lindex $currents $k])}]
        if {$current == 0.0} {
            error "furrow: resistors at $corner: no current in $device $key"
        }
        lassign $key width l
        dict lappend resistances $device $width $l [expr {[dict get $kit res $device volts] / $current}]
        incr k
    }
    dict for {device table} $resistances {
        set by_width [dict create]
        foreach {width l r} $table {
            dict lappend by_width $width $l $r
        }
        dict set fit res $device [fit_res $by_width [dict get $kit res $device volts] $corner $device]
    }

    # PAIRS
    set rows [read_table [file join $dir pairs.dat] [list x {*}$pair_probes] "mismatch pairs at $corner"]
    if {[llength $rows] != [dict get $grid samples]} {
        error "furrow: mismatch pairs at $corner: [llength $rows] samples, expected [dict get $grid samples]"
    }
    set differences [dict create]
    foreach row $rows {
        set k 1
        set a ""
        foreach entry $map {
            lassign $entry source kind device key
            if {$source ne "pair"} {
                continue
            }
            if {[lindex $key 1] eq "a"} {
                set a [lindex $row $k]
            } else {
                dict lappend differences $device [expr {$a - [lindex $row $k]}]
            }
            incr k
        }
    }
    dict for {device values} $differences {
        set spec [dict get $kit mos $device pair]
        dict set fit avt $device [fit_pairs $values [dict get $spec w] [dict get $spec l] $device $corner]
    }
    return $fit
}

# OUTPUT
proc furrow::fit::write_fit {fit path} {
    set lines {}
    lappend lines "# Written by furrow fit (lib/furrow/fit.tcl) from fit/sweep.sp, [dict get $fit kit] at [dict get $fit corner] and [dict get $fit temp] C."
    lappend lines "# Voltages in V, currents in A, lengths and widths in um, k in A/V^2, avt in V um, resistances in Ohm."
    lappend lines "set fit \{"
    foreach key {kit corner temp u_t v_ref} {
        lappend lines "    $key [dict get $fit $key]"
    }
    lappend lines "    mos \{"
    dict for {device spec} [dict get $fit mos] {
        lappend lines "        $device \{"
        lappend lines "            polarity [dict get $spec polarity]"
        lappend lines "            widths \{"
        dict for {w lengths} [dict get $spec widths] {
            lappend lines "                $w \{"
            lappend lines "                    lengths \{"
            dict for {l result} [dict get $lengths lengths] {
                lappend lines "                        $l \{"
                foreach key {vt0 n0 gamma phi is is_square k theta n_ic vgs_range core_error worst} {
                    lappend lines "                            $key [list [dict get $result $key]]"
                }
                lappend lines "                            lambda \{"
                foreach key {vds vsb ic} {
                    lappend lines "                                $key [list [dict get $result lambda $key]]"
                }
                lappend lines "                                anchor \{"
                foreach row [dict get $result lambda anchor] {
                    lappend lines "                                    [list $row]"
                }
                lappend lines "                                \}"
                lappend lines "                                values \{"
                foreach plane [dict get $result lambda values] {
                    lappend lines "                                    \{"
                    foreach row $plane {
                        lappend lines "                                        [list $row]"
                    }
                    lappend lines "                                    \}"
                }
                lappend lines "                                \}"
                lappend lines "                            \}"
                lappend lines "                        \}"
            }
            lappend lines "                    \}"
            lappend lines "                \}"
        }
        lappend lines "            \}"
        lappend lines "        \}"
    }
    lappend lines "    \}"
    foreach section {switch res avt} {
        lappend lines "    $section \{"
        dict for {device value} [dict get $fit $section] {
            lappend lines "        $device [list $value]"
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Loads one corner's fits, failing where the file is missing
proc furrow::fit::load {directory corner} {
    set path [file join $directory $corner.tcl]
    if {![file exists $path]} {
        error "furrow: no fits for corner $corner ($path is missing)"
    }
    set fit [furrow::read_setting $path fit "fit file"]
    if {![dict exists $fit corner] || [dict get $fit corner] ne $corner} {
        error "furrow: $path does not hold the fits of corner $corner"
    }
    if {[dict exists $fit mos]} {
        dict for {device spec} [dict get $fit mos] {
            if {![dict exists $spec widths]} {
                error "furrow: $path holds no widths for $device, so it is an older fit file (run furrow fit)"
            }
        }
    }
    return $fit
}

# Prepared EKV model of one device at a fitted width and length from a loaded fit
proc furrow::fit::model {fit device w l} {
    if {![dict exists $fit mos $device widths $w lengths $l]} {
        error "furrow: no fit of $device at W=$w L=$l in corner [dict get $fit corner]"
    }
    set model [dict get $fit mos $device widths $w lengths $l]
    dict set model u_t [dict get $fit u_t]
    dict set model v_ref [dict get $fit v_ref]
    dict set model w $w
    dict set model l $l
    return [furrow::ekv::prepare $model]
}
