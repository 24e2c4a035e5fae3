namespace eval furrow::model {
    variable module wmf_ref_va
    variable bench [file join $furrow::root benches wmf_ref model.sp]
    variable source [file join $furrow::root models wmf_ref.va]
    variable codes {16 0 31}
    variable outputs {src0 src1 snk0 snk1}
    variable sweep {1.8 1.2 -0.05}
    variable compliance_supply 1.8
    variable ramp_supplies {1.8 1.2}
    variable reference_vdd 1.5
    variable load 0.5
    variable ramp_time 10e-6
    variable ramp_end 40e-6
    variable ports {vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1}
    variable parameters {
        i_src i_snk v_ref s1_src s2_src s1_snk s2_snk
        g_trim r_fixed r_on
        t_ref xt tc2
        v_src n_src go_src v_snk n_snk go_snk
        k_q i_q q1 q2
        v_start v_span tau tau_slope
        sigma
    }
    variable generator tools/characterise.tcl
}

# TABLES
# The wrdata files of one run of benches/wmf_ref/model.sp. Supplies name files as 1p8 for 1.8 V.
proc furrow::model::label {supply} {
    string map {. p} $supply
}

proc furrow::model::read_results {dir characterise} {
    variable codes
    variable compliance_supply
    variable ramp_supplies
    set what "model bench in $dir"
    set results [dict create]
    foreach code $codes {
        dict set results dc $code [furrow::fit::read_table [file join $dir dc_$code.txt] \
            {v-sweep i(vsrc0) i(vsrc1) i(vsnk0) i(vsnk1) i(vdd)} $what]
    }
    foreach kind {src snk} {
        set columns [list v-sweep v(i${kind}0) i(v${kind}0) i(v${kind}1)]
        dict set results compliance $kind [furrow::fit::read_table \
            [file join $dir ${kind}_[label $compliance_supply].txt] $columns $what]
    }
    foreach supply $ramp_supplies {
        dict set results ramp $supply [furrow::fit::read_table [file join $dir ramp_[label $supply].txt] \
            {time v(vdd) i(vsnk0)} $what]
    }
    if {$characterise} {
        set rows {}
        foreach part {up down} {
            lappend rows {*}[furrow::fit::read_table [file join $dir temp_$part.txt] \
                {temp-sweep i(vsrc0) i(vsrc1) i(vsnk0) i(vsnk1) i(vdd)} $what]
        }
        dict set results temp [lsort -real -index 0 $rows]
        dict set results slow [furrow::fit::read_table [file join $dir slow.txt] {time v(vdd) i(vsnk0)} $what]
    }
    return $results
}

# Rows of a DC sweep of vdd from the top down, held to the bench's grid. A step of more than 10% in any
# current between neighbouring points of a sweep is an operating point off the running state, which fails.
proc furrow::model::sweep_rows {results code} {
    variable sweep
    set rows [lsort -real -decreasing -index 0 [dict get $results dc $code]]
    set points [furrow::kit::points [list [lindex $sweep 1] [lindex $sweep 0] [expr {-[lindex $sweep 2]}]]]
    if {[llength $rows] != [llength $points]} {
        error "furrow: the sweep at code $code has [llength $rows] points, not [llength $points]"
    }
    foreach row $rows point [lreverse $points] {
        if {abs([lindex $row 0] - $point) > 1e-6} {
            error "furrow: the sweep at code $code has vdd [lindex $row 0] where $point was due"
        }
    }
    steps $rows "the sweep at code $code"
    return $rows
}

# Fails on a step of more than 10% between neighbouring rows of any column but the first
proc furrow::model::steps {rows what} {
    foreach before [lrange $rows 0 end-1] after [lrange $rows 1 end] {
        foreach a [lrange $before 1 end] b [lrange $after 1 end] {
            if {$a == 0 || abs($b / $a - 1) > 0.1} {
                error "furrow: $what steps from $a to $b between [lindex $before 0] and [lindex $after 0],\
                    off the running state"
            }
        }
    }
}

# The row of a sweep at one supply
proc furrow::model::row_at {rows supply what} {
    foreach row $rows {
        if {abs([lindex $row 0] - $supply) < 1e-6} {
            return $row
        }
    }
    error "furrow: $what has no point at $supply V"
}

# MEASURES
# Pin voltage where a current that falls along the sweep first drops below share of the reference, by linear
# interpolation between the points either side
proc furrow::model::crossing {rows pin_column current_column reference share what} {
    set target [expr {$share * $reference}]
    set previous {}
    foreach row $rows {
        set current [lindex $row $current_column]
        if {$current < $target} {
            if {$previous eq ""} {
                error "furrow: $what is below [format %g [expr {$share * 100}]]% of its current at the start\
                    of the sweep"
            }
            lassign $previous before_pin before_current
            set pin [lindex $row $pin_column]
            return [expr {$before_pin + ($pin - $before_pin) * ($before_current - $target) /
                ($before_current - $current)}]
        }
        set previous [list [lindex $row $pin_column] $current]
    }
    error "furrow: $what never falls below [format %g [expr {$share * 100}]]% of its current"
}

# Time of the last crossing of the threshold by the current (column 2) of a transient, as meas cross=last
proc furrow::model::t90 {rows threshold what} {
    if {[lindex $rows end 2] < $threshold} {
        error "furrow: $what ends below 90% of its operating current"
    }
    set time ""
    set previous {}
    foreach row $rows {
        lassign $row now - current
        if {$previous ne ""} {
            lassign $previous before before_current
            if {($before_current < $threshold) != ($current < $threshold)} {
                set time [expr {$before + ($now - $before) * ($threshold - $before_current) /
                    ($current - $before_current)}]
            }
        }
        set previous [list $now $current]
    }
    if {$time eq ""} {
        error "furrow: $what never crosses 90% of its operating current"
    }
    return $time
}

# FIGURES
# Everything that the bench compares, as kind -> where -> value: currents and supply current in A, compliance
# voltages in V, t90 in s
proc furrow::model::figures {results} {
    variable codes
    variable outputs
    variable compliance_supply
    variable ramp_supplies
    set figures [dict create current {} supply {} compliance {} t90 {}]
    foreach code $codes {
        foreach row [sweep_rows $results $code] {
            set vdd [format %.2f [lindex $row 0]]
            foreach output $outputs value [lrange $row 1 4] {
                dict set figures current "i$output, code $code, $vdd V" $value
            }
            dict set figures supply "code $code, $vdd V" [expr {-[lindex $row 5]}]
        }
    }
    set loaded [row_at [sweep_rows $results 16] $compliance_supply "the sweep at code 16"]
    foreach kind {src snk} base {1 3} {
        set rows [dict get $results compliance $kind]
        foreach index {0 1} {
            set where "i$kind$index at $compliance_supply V"
            dict set figures compliance $where [crossing $rows 1 [expr {2 + $index}] \
                [lindex $loaded [expr {$base + $index}]] 0.99 $where]
        }
    }
    foreach supply $ramp_supplies {
        set parked [row_at [sweep_rows $results 0] $supply "the sweep at code 0"]
        set where "ramp to $supply V"
        dict set figures t90 $where [t90 [dict get $results ramp $supply] [expr {0.9 * [lindex $parked 3]}] \
            "isnk0 on the $where"]
    }
    return $figures
}

# COMPARISON
# Largest difference of the model's figures from the block's: currents, supply current and t90 in percent of
# the block's value, compliance in mV. Returns kind -> {difference where}.
proc furrow::model::compare {block model} {
    set worst [dict create]
    foreach {kind relative} {current 1 supply 1 t90 1 compliance 0} {
        if {![dict exists $block $kind] || [dict size [dict get $block $kind]] == 0} {
            error "furrow: the block's run has no $kind figures"
        }
        if {![dict exists $model $kind]} {
            error "furrow: the model's run has no $kind figures"
        }
        foreach where [dict keys [dict get $model $kind]] {
            if {![dict exists $block $kind $where]} {
                error "furrow: the model's run has $kind at $where, which the block's has not"
            }
        }
        set largest -1
        set at ""
        dict for {where value} [dict get $block $kind] {
            if {![dict exists $model $kind $where]} {
                error "furrow: the model's run has no $kind at $where"
            }
            set other [dict get $model $kind $where]
            foreach number [list $value $other] side {block model} {
                if {![furrow::fit::is_number $number]} {
                    error "furrow: the $side's $kind at $where is '$number', not a number"
                }
            }
            if {$relative} {
                if {$value == 0} {
                    error "furrow: the block's $kind at $where is zero"
                }
                set difference [expr {abs($other / $value - 1) * 100}]
            } else {
                set difference [expr {abs($other - $value) * 1000}]
            }
            if {$difference > $largest} {
                set largest $difference
                set at $where
            }
        }
        dict set worst $kind [list $largest $at]
    }
    return $worst
}

# Lines of the bench's output: the figures, then where each worst one sits. The speed ratio is the CPU time of
# the block's launch over the model's, on the same deck.
proc furrow::model::report {worst block_cpu model_cpu block_wall} {
    set lines {}
    foreach {kind name} {current model_i_out_err_pct supply model_i_vdd_err_pct t90 model_t90_err_pct
            compliance model_compliance_err_mv} {
        lappend lines [format "%s = %.6g" $name [lindex [dict get $worst $kind] 0]]
    }
    if {$model_cpu <= 0} {
        error "furrow: the model's launch took no CPU time, so there is no speed ratio"
    }
    lappend lines [format "model_speed_ratio = %.4g" [expr {$block_cpu / $model_cpu}]]
    lappend lines [format "block_cpu_s = %.3f" $block_cpu] [format "model_cpu_s = %.3f" $model_cpu] \
        [format "block_wall_s = %.3f" $block_wall]
    foreach {kind words unit} {current "output current" % supply "supply current" % t90 "t90" %
            compliance "compliance voltage" " mV"} {
        lassign [dict get $worst $kind] difference where
        lappend lines [format "model: largest difference of %s %.4g%s, %s" $words $difference $unit $where]
    }
    return $lines
}

# MODEL IN TCL
# The model's equations at DC for the fits, as models/wmf_ref.va has them. The bench holds the compiled model
# to the block, so a drift between the two shows there.
proc furrow::model::knee {h knee_v n go} {
    if {$h <= 0} {
        return 0.0
    }
    expr {(1 + $go * $h) * (1 - exp(-pow($h / $knee_v, $n)))}
}

proc furrow::model::start {supply v_start v_span} {
    if {$supply >= $v_start + $v_span} {
        return 1.0
    }
    if {$supply <= $v_start} {
        return 0.0
    }
    set x [expr {($supply - $v_start) / $v_span}]
    expr {$x * $x * (3 - 2 * $x)}
}

# Trim chain in units at a code, and the law's ratio I(c) / I(16)
proc furrow::model::chain {params code} {
    set chain [dict get $params r_fixed]
    foreach bit {4 3 2 1 0} {
        if {($code >> $bit) & 1} {
            set chain [expr {$chain + [dict get $params r_on]}]
        } else {
            set chain [expr {$chain + (1 << $bit)}]
        }
    }
    return $chain
}

proc furrow::model::law {params code} {
    set middle [expr {[dict get $params r_fixed] + 15 + [dict get $params r_on]}]
    expr {pow($middle / [chain $params $code], [dict get $params g_trim])}
}

# Intrinsic current of one output kind at t_ref: no start-up, no compliance
proc furrow::model::intrinsic {params kind code supply} {
    set dv [expr {$supply - [dict get $params v_ref]}]
    expr {[dict get $params i_$kind] * [law $params $code] *
        (1 + [dict get $params s1_$kind] * $dv + [dict get $params s2_$kind] * $dv * $dv)}
}

# Currents at the bench's loads (both headrooms vdd - 0.5 V) and t_ref, running: src, snk and the supply
proc furrow::model::loaded {params code supply} {
    variable load
    set h [expr {$supply - $load}]
    set src [intrinsic $params src $code $supply]
    set snk [intrinsic $params snk $code $supply]
    set dv [expr {$supply - [dict get $params v_ref]}]
    set out_src [expr {$src * [knee $h [dict get $params v_src] [dict get $params n_src] [dict get $params go_src]]}]
    set out_snk [expr {$snk * [knee $h [dict get $params v_snk] [dict get $params n_snk] [dict get $params go_snk]]}]
    set quiet [expr {[dict get $params k_q] * 0.5 * ($src + $snk) +
        [dict get $params i_q] + [dict get $params q1] * $dv + [dict get $params q2] * $dv * $dv}]
    dict create src $out_src snk $out_snk supply [expr {2 * $out_src + $quiet}]
}

# FITS
# Least squares of y on the columns of each row {x1 x2 ... y}
proc furrow::model::least_squares {rows} {
    set size [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] < $size} {
        error "furrow: $size coefficients need at least $size points, not [llength $rows]"
    }
    set normal {}
    set right {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set k 0} {$k < $size} {incr k} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $i] * [lindex $row $k]}]
            }
            lappend line $sum
        }
        lappend normal $line
        set sum 0.0
        foreach row $rows {
            set sum [expr {$sum + [lindex $row $i] * [lindex $row end]}]
        }
        lappend right $sum
    }
    furrow::lm::solve $normal $right
}

# x of the smoothstep 3x^2 - 2x^3 at a share between 0 and 1
proc furrow::model::smoothstep_at {share} {
    set low 0.0
    set high 1.0
    for {set i 0} {$i < 60} {incr i} {
        set x [expr {($low + $high) / 2}]
        if {$x * $x * (3 - 2 * $x) < $share} {
            set low $x
        } else {
            set high $x
        }
    }
    expr {($low + $high) / 2}
}

# Knee of one output kind from a compliance sweep: the output conductance from the points 0.45 V or more from
# the rail, then v and n so that the model meets the block's 50% and 99% points. The knee 1 - exp(-(h/v)^n)
# is within 1e-6 of 1 at the bench's loads, so it does not leak into the supply law.
proc furrow::model::fit_knee {rows kind supply loaded_current} {
    variable load
    set h_load [expr {$supply - $load}]
    set points {}
    set flat {}
    foreach row $rows {
        lassign $row - pin first second
        set h [expr {$kind eq "src" ? $supply - $pin : $pin}]
        set share [expr {($first + $second) / 2 / $loaded_current}]
        lappend points [list $h $share]
        if {$h >= 0.45} {
            lappend flat [list 1.0 [expr {$h - $h_load}] $share]
        }
    }
    if {[llength $flat] < 2} {
        error "furrow: the compliance sweep of i$kind has no points 0.45 V or more from the rail"
    }
    lassign [least_squares $flat] at_load slope
    set go [expr {$slope / ($at_load - $slope * $h_load)}]
    set need {}
    foreach share {0.5 0.99} {
        set h [crossing $points 0 1 1.0 $share "i$kind at $supply V"]
        set f [expr {$share * (1 + $go * $h_load) / (1 + $go * $h)}]
        if {$f <= 0 || $f >= 1} {
            error "furrow: the knee of i$kind does not fit the model's form\
                (f is $f at [format %g [expr {$share * 100}]]%)"
        }
        lappend need $h [expr {-log(1 - $f)}]
    }
    lassign $need h_50 l_50 h_99 l_99
    set n [expr {log($l_99 / $l_50) / log($h_99 / $h_50)}]
    dict create v [expr {$h_50 / pow($l_50, 1.0 / $n)}] n $n go $go
}

# Quadratic c0 + c1 x + c2 x^2
proc furrow::model::quadratic {points} {
    least_squares [lmap point $points {
        lassign $point x y
        list 1.0 $x [expr {$x * $x}] $y
    }]
}

# Largest |a / b - 1| over pairs
proc furrow::model::largest_error {pairs} {
    set largest 0.0
    foreach pair $pairs {
        lassign $pair a b
        set largest [expr {max($largest, abs($a / $b - 1))}]
    }
    return $largest
}

# Model's t90 on a ramp to supply for a time constant tau at v_ref and its slope per volt of supply, by exact
# steps of the first-order lag over samples of 20 ns with the start factor and the time constant held over each
proc furrow::model::ramp_t90 {samples tau threshold {slope 0.0} {v_ref 0.0}} {
    set x 0.0
    set time ""
    set before_time 0.0
    set before 0.0
    set step [lindex $samples 0 0]
    foreach sample $samples {
        lassign $sample now share current vdd
        if {$vdd eq ""} {
            set vdd $v_ref
        }
        set decay [expr {exp(-$step / ($tau * exp(-$slope * ($vdd - $v_ref))))}]
        set x [expr {$share + ($x - $share) * $decay}]
        set value [expr {$x * $current}]
        if {($before < $threshold) != ($value < $threshold)} {
            set time [expr {$before_time + ($now - $before_time) * ($threshold - $before) / ($value - $before)}]
        }
        set before_time $now
        set before $value
    }
    if {$time eq "" || $before < $threshold} {
        error "furrow: the model never reaches 90% on the ramp (tau $tau)"
    }
    return $time
}

# The same, or past the ramp's samples for a lag that never reaches the threshold there, for the bisections
proc furrow::model::ramp_t90_or_end {samples tau threshold slope v_ref} {
    if {[catch {ramp_t90 $samples $tau $threshold $slope $v_ref} time]} {
        return [expr {2.0 * [lindex $samples end 0]}]
    }
    return $time
}

proc furrow::model::ramp_samples {params supply} {
    variable ramp_time
    variable ramp_end
    variable load
    set step 20e-9
    set samples {}
    set count [expr {int(round($ramp_end / $step))}]
    for {set i 1} {$i <= $count} {incr i} {
        set now [expr {$i * $step}]
        set vdd [expr {$supply * min($now / $ramp_time, 1.0)}]
        set h [expr {max($vdd - $load, 0.0)}]
        set current [expr {[intrinsic $params snk 0 $vdd] *
            [knee $h [dict get $params v_snk] [dict get $params n_snk] [dict get $params go_snk]]}]
        lappend samples [list $now [start $vdd [dict get $params v_start] [dict get $params v_span]] $current $vdd]
    }
    return $samples
}

# Every parameter of one corner's card from the block's characterisation run; the law's g, r_fixed and r_on
# come from the solver and the fits. Returns {params notes}.
proc furrow::model::fit {results law temperature} {
    variable compliance_supply
    variable ramp_supplies
    variable reference_vdd
    variable load
    set params [dict merge [dict create v_ref $reference_vdd t_ref $temperature sigma 0.0] $law]
    set notes [dict create]
    set rows [sweep_rows $results 16]

    # Knees
    set loaded [row_at $rows $compliance_supply "the sweep at code 16"]
    foreach kind {src snk} base {1 3} {
        set knee [fit_knee [dict get $results compliance $kind] $kind $compliance_supply \
            [expr {([lindex $loaded $base] + [lindex $loaded $base+1]) / 2}]]
        dict set params v_$kind [dict get $knee v]
        dict set params n_$kind [dict get $knee n]
        dict set params go_$kind [dict get $knee go]
    }

    # Intrinsic currents at code 16 against the supply
    foreach kind {src snk} base {1 3} {
        set points {}
        foreach row $rows {
            set supply [lindex $row 0]
            set h [expr {$supply - $load}]
            set current [expr {([lindex $row $base] + [lindex $row $base+1]) / 2 /
                [knee $h [dict get $params v_$kind] [dict get $params n_$kind] [dict get $params go_$kind]]}]
            lappend points [list [expr {$supply - $reference_vdd}] $current]
        }
        lassign [quadratic $points] c0 c1 c2
        dict set params i_$kind $c0
        dict set params s1_$kind [expr {$c1 / $c0}]
        dict set params s2_$kind [expr {$c2 / $c0}]
    }

    # Supply current: a share of the mean intrinsic current, found over the codes at v_ref, and a rest
    # against the supply at code 16
    set points {}
    foreach code {0 16 31} {
        set row [row_at [sweep_rows $results $code] $reference_vdd "the sweep at code $code"]
        set mean [expr {0.5 * ([intrinsic $params src $code $reference_vdd] +
            [intrinsic $params snk $code $reference_vdd])}]
        lappend points [list $mean 1.0 [expr {-[lindex $row 5] - [lindex $row 1] - [lindex $row 2]}]]
    }
    dict set params k_q [lindex [least_squares $points] 0]
    set points {}
    foreach row $rows {
        set supply [lindex $row 0]
        set mean [expr {0.5 * ([intrinsic $params src 16 $supply] + [intrinsic $params snk 16 $supply])}]
        lappend points [list [expr {$supply - $reference_vdd}] \
            [expr {-[lindex $row 5] - [lindex $row 1] - [lindex $row 2] - [dict get $params k_q] * $mean}]]
    }
    lassign [quadratic $points] c0 c1 c2
    dict set params i_q $c0
    dict set params q1 $c1
    dict set params q2 $c2

    # Temperature, on the mean of the four outputs at code 16 and v_ref
    steps [dict get $results temp] "the temperature sweep"
    set at_ref [row_at $rows $reference_vdd "the sweep at code 16"]
    set mean_ref [expr {([lindex $at_ref 1] + [lindex $at_ref 2] + [lindex $at_ref 3] + [lindex $at_ref 4]) / 4}]
    set kelvin_ref [expr {$temperature + 273.15}]
    set points {}
    foreach row [dict get $results temp] {
        set kelvin [expr {[lindex $row 0] + 273.15}]
        set ratio [expr {([lindex $row 1] + [lindex $row 2] + [lindex $row 3] + [lindex $row 4]) / 4 / $mean_ref}]
        lappend points [list [expr {log($kelvin / $kelvin_ref)}] [expr {($kelvin - $kelvin_ref) ** 2}] \
            [expr {log($ratio)}]]
    }
    lassign [least_squares $points] xt tc2
    dict set params xt $xt
    dict set params tc2 $tc2
    set pairs {}
    foreach point $points {
        lassign $point logarithm square measured
        lappend pairs [list [expr {exp($xt * $logarithm + $tc2 * $square)}] [expr {exp($measured)}]]
    }
    dict set notes temperature_pct [expr {100 * [largest_error $pairs]}]

    # Start voltage from the 1 ms ramp: the block's isnk0 over the running model's, at 10% and 90%
    set shares {}
    foreach row [dict get $results slow] {
        lassign $row - vdd current
        set h [expr {$vdd - $load}]
        if {$h <= 0} {
            continue
        }
        set running [expr {[intrinsic $params snk 0 $vdd] *
            [knee $h [dict get $params v_snk] [dict get $params n_snk] [dict get $params go_snk]]}]
        lappend shares [list $vdd [expr {$current / $running}]]
    }
    set levels {}
    foreach share {0.1 0.9} {
        set found ""
        set previous {}
        foreach point $shares {
            lassign $point vdd value
            if {$value >= $share && $previous ne ""} {
                lassign $previous before before_value
                set found [expr {$before + ($vdd - $before) * ($share - $before_value) / ($value - $before_value)}]
                break
            }
            set previous $point
        }
        if {$found eq ""} {
            error "furrow: isnk0 never reaches [format %g [expr {$share * 100}]]% on the 1 ms ramp"
        }
        lappend levels $found
    }
    lassign $levels v_10 v_90
    set x_10 [smoothstep_at 0.1]
    set x_90 [smoothstep_at 0.9]
    dict set params v_span [expr {($v_90 - $v_10) / ($x_90 - $x_10)}]
    dict set params v_start [expr {$v_10 - $x_10 * [dict get $params v_span]}]

    # tau at v_ref and its slope, so that the model's t90 meets the block's on both 10 us ramps: for each slope
    # tau meets the ramp to the highest supply, and the slope is bisected until the lowest one meets too
    set measured [dict get [figures $results] t90]
    set cases {}
    foreach supply $ramp_supplies {
        set threshold [expr {0.9 * [dict get [loaded $params 0 $supply] snk]}]
        lappend cases [ramp_samples $params $supply] $threshold [dict get $measured "ramp to $supply V"]
    }
    set v_ref [dict get $params v_ref]
    set first [lrange $cases 0 2]
    set last [lrange $cases end-2 end]
    set fit_tau {{slope first v_ref} {
        lassign $first samples threshold block
        set low [expr {log(1e-8)}]
        set high [expr {log(1e-3)}]
        for {set i 0} {$i < 50} {incr i} {
            set middle [expr {($low + $high) / 2}]
            if {[furrow::model::ramp_t90_or_end $samples [expr {exp($middle)}] $threshold $slope $v_ref] > $block} {
                set high $middle
            } else {
                set low $middle
            }
        }
        expr {exp(($low + $high) / 2)}
    }}
    lassign $last samples threshold block
    set low -15.0
    set high 15.0
    for {set i 0} {$i < 40} {incr i} {
        set slope [expr {($low + $high) / 2}]
        set tau [apply $fit_tau $slope $first $v_ref]
        # A steeper slope lengthens the lag below v_ref, and the first supply is the higher one
        if {[ramp_t90_or_end $samples $tau $threshold $slope $v_ref] > $block} {
            set high $slope
        } else {
            set low $slope
        }
    }
    set slope [expr {($low + $high) / 2}]
    set tau [apply $fit_tau $slope $first $v_ref]
    if {$tau < 1.1e-8 || $tau > 0.9e-4} {
        error "furrow: no start-up time constant between 10 ns and 100 us meets the block's t90"
    }
    dict set params tau $tau
    dict set params tau_slope $slope
    foreach supply $ramp_supplies {samples threshold block} $cases {
        dict set notes t90_${supply}_pct [expr {100 * ([ramp_t90 $samples $tau $threshold $slope $v_ref] / $block - 1)}]
        dict set notes t90_${supply}_us [expr {$block * 1e6}]
    }

    # Fit errors at the loads
    foreach name {current supply} {
        dict set notes ${name}_pct 0.0
    }
    foreach code {16 0 31} {
        foreach row [sweep_rows $results $code] {
            set model [loaded $params $code [lindex $row 0]]
            set current [largest_error [list [list [dict get $model src] [lindex $row 1]] \
                [list [dict get $model src] [lindex $row 2]] [list [dict get $model snk] [lindex $row 3]] \
                [list [dict get $model snk] [lindex $row 4]]]]
            dict set notes current_pct [expr {max([dict get $notes current_pct], 100 * $current)}]
            dict set notes supply_pct [expr {max([dict get $notes supply_pct],
                100 * abs([dict get $model supply] / -[lindex $row 5] - 1))}]
        }
    }
    list $params $notes
}

# Relative 1-sigma of one output from the mismatch launch: rms of the four outputs' sigma over mean
proc furrow::model::mismatch_sigma {log count} {
    variable outputs
    set values [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*mc_(src0|src1|snk0|snk1)\s*=\s*(\S+)\s*$} $line -> output value]} {
            if {![furrow::fit::is_number $value]} {
                error "furrow: the mismatch run printed mc_$output = $value"
            }
            dict lappend values $output $value
        }
    }
    set sum 0.0
    foreach output $outputs {
        set printed [expr {[dict exists $values $output] ? [llength [dict get $values $output]] : 0}]
        if {$printed != $count} {
            error "furrow: the mismatch run printed $printed samples of i$output, not $count"
        }
        set samples [dict get $values $output]
        set mean [expr {[tcl::mathop::+ {*}$samples] / $count}]
        set square 0.0
        foreach sample $samples {
            set square [expr {$square + ($sample - $mean) ** 2}]
        }
        set sum [expr {$sum + $square / ($count - 1) / $mean / $mean}]
    }
    expr {sqrt($sum / [llength $outputs])}
}

# PARAMETER FILE
proc furrow::model::write_params {path first cards notes} {
    variable parameters
    variable module
    set lines [list "* $first"]
    foreach corner [dict keys $cards] {
        lappend lines "" "* $corner: [dict get $notes $corner]" ".model wmf_ref_$corner $module"
        foreach name $parameters {
            lappend lines [format "+ %s=%.10g" $name [dict get $cards $corner $name]]
        }
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Corner -> parameter dict of every card. Fails on a file that does not name its generator, a line that is no
# part of a card, an unknown or repeated parameter, a value that is not a plain number or a card that lacks
# a parameter.
proc furrow::model::read_params {path} {
    variable parameters
    variable module
    variable generator
    if {![file readable $path]} {
        error "furrow: model parameters $path are missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {![string match "* *, written by $generator *" [lindex $lines 0]]} {
        error "furrow: $path does not begin by naming its generator, $generator"
    }
    set cards [dict create]
    set corner ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp {^\.model\s+wmf_ref_(\S+)\s+(\S+)$} $line -> corner type]} {
            if {$type ne $module} {
                error "furrow: line $number of $path is a card of $type, not $module"
            }
            if {[dict exists $cards $corner]} {
                error "furrow: $path has two cards of corner $corner"
            }
            dict set cards $corner [dict create]
            continue
        }
        if {![regexp {^\+\s*([A-Za-z_0-9]+)\s*=\s*(\S+)$} $line -> name value] || $corner eq ""} {
            error "furrow: line $number of $path is no part of a model card: $line"
        }
        if {$name ni $parameters} {
            error "furrow: line $number of $path sets $name, which the model does not have"
        }
        if {[dict exists $cards $corner $name]} {
            error "furrow: line $number of $path sets $name of $corner a second time"
        }
        if {![furrow::fit::is_number $value]} {
            error "furrow: line $number of $path gives $name = $value, not a number"
        }
        dict set cards $corner $name $value
    }
    if {[dict size $cards] == 0} {
        error "furrow: $path holds no model card"
    }
    dict for {corner card} $cards {
        foreach name $parameters {
            if {![dict exists $card $name]} {
                error "furrow: the card of $corner in $path lacks $name"
            }
        }
    }
    return $cards
}

# DECKS
proc furrow::model::block_deck {title header netlist characterise} {
    variable bench
    furrow::calibrate::deck $title $header [list $netlist] $bench "set characterise = $characterise\n" 1
}

# The same deck on the model: a view of wmf_ref that holds the compiled model with the corner's card.
# The nodesets of the block's inner nets are dropped.
proc furrow::model::model_deck {title osdi params corner dir} {
    variable bench
    variable ports
    set view [file join $dir wmf_ref_view.spice]
    set channel [open $view w]
    puts $channel "* The Verilog-A view of wmf_ref at $corner, for furrow::model"
    puts $channel ".include [file normalize $params]"
    puts $channel ".subckt wmf_ref $ports"
    puts $channel "Nview $ports wmf_ref_$corner"
    puts $channel ".ends"
    close $channel
    set text [furrow::calibrate::deck $title "" [list $view] $bench \
        "pre_osdi [file normalize $osdi]\nset characterise = 0\n" 1]
    join [lsearch -all -inline -not -regexp [split $text \n] {^\.nodeset\s}] \n
}

# The tt corner with the kit's mismatch, one operating point at 1.5 V and code 16 for each of count fixed
# seeds. mc_source loads the circuit again with new draws, and every sample follows a setseed, so that the
# draws do not depend on the first load.
proc furrow::model::mismatch_deck {header netlist count} {
    variable reference_vdd
    variable bench
    set control [join [list "let sample = 1" "while sample le $count" "  setseed \$&sample" "  mc_source" \
        "  alter Vdd dc = $reference_vdd" "  op" \
        "  let mc_src0 = i(Vsrc0)" "  let mc_src1 = i(Vsrc1)" "  let mc_snk0 = i(Vsnk0)" "  let mc_snk1 = i(Vsnk1)" \
        "  print mc_src0 mc_src1 mc_snk0 mc_snk1" "  let sample = sample + 1" "end"] \n]
    furrow::calibrate::deck "wmf_ref mismatch for its model" $header [list $netlist] $bench "$control\n" 0
}

# RUNS
# Lines of an ngspice log that void its figures
proc furrow::model::problems {log} {
    set pattern {(?i)^\s*error\M|out of bounds|simulation\(s\) aborted|timestep too small|could not find}
    lsearch -all -inline -regexp [split $log \n] "$pattern|no such vector|unable to find definition"
}

proc furrow::model::read_log {path} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path r]
    set log [read $channel]
    close $channel
    return $log
}

proc furrow::model::write_deck {dir deck} {
    file mkdir $dir
    set channel [open [file join $dir deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# Runs the decks of {name dir} jobs, at most limit at once, in signoff's compatibility mode. Each launch's
# CPU time goes to cpu.txt in its folder. Fails naming every job that failed; returns name -> log.
proc furrow::model::launch {jobs limit} {
    set saved $furrow::run::spiceinit
    lappend furrow::run::spiceinit "set ngbehavior=hsa"
    set command {TIMEFORMAT='%U %S'; { time ngspice -b deck.sp -o ngspice.log; } 2> cpu.txt}
    set failed [furrow::run::batch [lmap {name dir} $jobs {list $name $dir [list bash -c $command]}] $limit]
    set furrow::run::spiceinit $saved
    set logs [dict create]
    set messages {}
    foreach {name dir} $jobs {
        set log [read_log [file join $dir ngspice.log]]
        set lines {}
        foreach line [problems $log] {
            if {[string trim $line] ni $lines} {
                lappend lines [string trim $line]
            }
        }
        if {[llength $lines] > 0} {
            lappend messages "$name: [join [lrange $lines 0 3] {; }] in $dir"
        } elseif {[dict exists $failed $name]} {
            lappend messages "$name: ngspice failed ([dict get $failed $name]) in $dir"
        }
        dict set logs $name $log
    }
    if {[llength $messages] > 0} {
        error "furrow: [join $messages "\nfurrow: "]"
    }
    return $logs
}

# User and system seconds of the launch in a folder
proc furrow::model::cpu_seconds {dir} {
    set text [string trim [read_log [file join $dir cpu.txt]]]
    set words [split [lindex [split $text \n] end]]
    if {[llength $words] != 2 || ![furrow::fit::is_number [lindex $words 0]] ||
            ![furrow::fit::is_number [lindex $words 1]]} {
        error "furrow: $dir holds no CPU time of its launch"
    }
    expr {[lindex $words 0] + [lindex $words 1]}
}

# SIGNOFF CONFIGURATION
# Sections [[NAME]] of a TOML file and of the files that it includes, each as a dict of its plain keys
# (strings, numbers and booleans; tables and lists are kept as text)
proc furrow::model::toml_sections {path name} {
    if {![file readable $path]} {
        error "furrow: $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set sections {}
    set current ""
    foreach line $lines {
        set line [string trim $line]
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included] && $current eq ""} {
            lappend sections {*}[toml_sections [file join $furrow::root $included] $name]
            continue
        }
        if {[regexp {^\[\[?([^\]]+)\]\]?$} $line -> section]} {
            if {$current ne ""} {
                lappend sections $entry
            }
            set current [expr {$section eq $name ? $section : ""}]
            set entry [dict create]
            continue
        }
        if {$current ne "" && [regexp {^([A-Za-z_0-9]+)\s*=\s*(.+)$} $line -> key value]} {
            set value [string trim $value]
            if {[regexp {^"([^"]*)"} $value -> text]} {
                set value $text
            } else {
                set value [string trim [lindex [split $value #] 0]]
            }
            dict set entry $key $value
        }
    }
    if {$current ne ""} {
        lappend sections $entry
    }
    return $sections
}

# Corners of a signoff configuration: name -> {process res temp vdd}
proc furrow::model::corners {path} {
    set corners [dict create]
    foreach section [toml_sections $path corner] {
        foreach key {name process temp} {
            if {![dict exists $section $key]} {
                error "furrow: a corner of $path has no $key"
            }
        }
        set res [expr {[dict exists $section res] ? [dict get $section res] : "nom"}]
        dict set corners [dict get $section name] [dict create process [dict get $section process] res $res \
            temp [dict get $section temp]]
    }
    if {[dict size $corners] == 0} {
        error "furrow: $path has no corners"
    }
    return $corners
}

# Limits of the model bench's rows: figure -> {min max}, each empty where the row has none
proc furrow::model::limits {path} {
    set limits [dict create]
    foreach section [toml_sections $path spec] {
        if {[dict exists $section figure] && [string match model.* [dict get $section figure]]} {
            set figure [string range [dict get $section figure] 6 end]
            dict set limits $figure [list [expr {[dict exists $section min] ? [dict get $section min] : ""}] \
                [expr {[dict exists $section max] ? [dict get $section max] : ""}]]
        }
    }
    return $limits
}

# TRIM LAW OF A CORNER
# g from the solver at the design point, as furrow calibrate takes it, and the chain in trim units from the
# corner's fits at 1.5 V: R(c) = (F + segments left in) u + closed switches r_on
proc furrow::model::trim_law {design fit g} {
    variable reference_vdd
    foreach code {0 1 16} {
        set r($code) [furrow::solve::resistance $fit $design $code $reference_vdd]
    }
    set unit [expr {($r(1) - $r(16)) / 15.0}]
    dict create g_trim $g r_fixed [expr {$r(0) / $unit - 31}] r_on [expr {($unit - ($r(0) - $r(1))) / $unit}]
}

# CHARACTERISATION
# One launch of benches/wmf_ref/model.sp on the extracted block per corner of the signoff configuration, and
# one mismatch launch at tt, at most jobs at once; then a card per corner in the parameter file.
proc furrow::model::characterise {options} {
    variable generator
    set root $furrow::root
    set run [file normalize [dict get $options run]]
    set config [dict get $options config]
    file mkdir $run

    set netlist [dict get $options netlist]
    if {$netlist eq ""} {
        set extracted [file join $run extracted]
        set log [file join $run extract.log]
        set command [list signoff extract $config wmf_ref --out [file join $run extract] --to $extracted -j 1]
        if {[catch {exec {*}$command >$log 2>@1}]} {
            error "furrow: signoff extract failed, see $log"
        }
        set netlist [file join $extracted wmf_ref.spice]
    }
    set netlist [file normalize $netlist]
    if {![file readable $netlist]} {
        error "furrow: netlist $netlist is missing"
    }

    set corners [corners $config]
    if {[dict get $options corners] ne ""} {
        set chosen [dict create]
        foreach name [split [dict get $options corners] ,] {
            if {![dict exists $corners $name]} {
                error "furrow: $config has no corner $name"
            }
            dict set chosen $name [dict get $corners $name]
        }
        set corners $chosen
    }
    set samples [dict get $options samples]
    if {![string is integer -strict $samples] || $samples < 0 || $samples == 1} {
        error "furrow: --samples is 0 or a count of 2 or more, not $samples"
    }

    set design [furrow::solve::load_design [dict get $options design]]
    set fits [dict get $options fits]
    set g [furrow::calibrate::exponent [furrow::fit::load $fits tt] $design]
    set kit [furrow::kit::get sky130]
    set jobs {}
    set laws [dict create]
    dict for {corner spec} $corners {
        dict set laws $corner [trim_law $design [furrow::fit::load $fits [dict get $spec process]] $g]
        set dir [file join $run $corner]
        file delete -force $dir
        set header [furrow::kit::header $kit [dict get $spec process] [dict get $spec res]]
        append header ".temp [dict get $spec temp]\n"
        write_deck $dir [block_deck "wmf_ref characterisation for its model at $corner" $header $netlist 1]
        lappend jobs $corner $dir
    }
    if {$samples > 0} {
        set dir [file join $run mismatch]
        file delete -force $dir
        write_deck $dir [mismatch_deck [furrow::kit::header $kit tt nom 1] $netlist $samples]
        lappend jobs mismatch $dir
    }
    set logs [launch $jobs [dict get $options jobs]]

    set sigma 0.0
    if {$samples > 0} {
        set sigma [mismatch_sigma [dict get $logs mismatch] $samples]
    }
    set cards [dict create]
    set notes [dict create]
    dict for {corner spec} $corners {
        set results [read_results [file join $run $corner] 1]
        lassign [fit $results [dict get $laws $corner] [dict get $spec temp]] params note
        dict set params sigma $sigma
        dict set cards $corner $params
        dict set notes $corner [format "fit within %.2f%% on the outputs and %.2f%% on the supply current at codes 0,\
            16 and 31 from 1.2 to 1.8 V, %.2f%% on the temperature law, t90 %+.1f%% and %+.1f%% of the block's\
            %.2f and %.2f us at 1.8 and 1.2 V" [dict get $note current_pct] [dict get $note supply_pct] \
            [dict get $note temperature_pct] [dict get $note t90_1.8_pct] [dict get $note t90_1.2_pct] \
            [dict get $note t90_1.8_us] [dict get $note t90_1.2_us]]
    }

    set out [dict get $options out]
    set shown [expr {[string first $root/ [file normalize $netlist]] == 0 ?
        [string range [file normalize $netlist] [string length $root/] end] : $netlist}]
    set sum [lindex [exec md5sum $netlist] 0]
    set mismatch [expr {$samples > 0 ? "sigma from $samples fixed seeds at tt" : "no mismatch run, so sigma is 0"}]
    set first "[file tail $out], written by $generator from $shown (md5 $sum) on\
        [clock format [clock seconds] -format {%Y-%m-%d %H:%M}], corners [join [dict keys $corners] {, }],\
        g from the solver at tt, $mismatch"
    write_params $out $first $cards $notes
    puts "furrow characterise: wrote $out"
    dict for {corner note} $notes {
        puts "  $corner: $note"
    }
    puts [format "  sigma = %.4g" $sigma]
}

# SIGNOFF COMMAND BENCH
# The bench's deck on the extracted block and on the model, one launch each in SIGNOFF_DIR at the corner
# signoff hands over; prints the largest differences and the speed ratio.
proc furrow::model::signoff_bench {options} {
    variable source
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "furrow: the model bench needs $name in the environment"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set params [dict get $options params]
    set cards [read_params $params]
    if {![dict exists $cards $corner]} {
        error "furrow: $params has no card for corner $corner"
    }
    set osdi [dict get $options osdi]
    if {![file exists $osdi]} {
        error "furrow: $osdi is missing (make model compiles it)"
    }
    if {[file mtime $osdi] < [file mtime $source]} {
        error "furrow: $osdi is older than $source (make model compiles it)"
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    set block_dir [file join $dir block]
    set model_dir [file join $dir model]
    file delete -force $block_dir $model_dir
    file mkdir $block_dir $model_dir
    write_deck $block_dir [block_deck "wmf_ref model bench, the block at $corner" \
        ".include [file normalize $::env(SIGNOFF_HEADER)]\n" $::env(SIGNOFF_NETLIST) 0]
    write_deck $model_dir [model_deck "wmf_ref model bench, the model at $corner" $osdi $params $corner $model_dir]

    # One after the other, so that the two CPU times are comparable
    set wall [dict create]
    foreach {name run_dir} [list block $block_dir model $model_dir] {
        set begin [clock milliseconds]
        launch [list $name $run_dir] 1
        dict set wall $name [expr {([clock milliseconds] - $begin) / 1000.0}]
    }
    set worst [compare [figures [read_results $block_dir 0]] [figures [read_results $model_dir 0]]]
    foreach line [report $worst [cpu_seconds $block_dir] [cpu_seconds $model_dir] [dict get $wall block]] {
        puts $line
    }
}
