namespace eval furrow::ekv {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable flat_count 0
}

proc furrow::ekv::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($celsius + 273.15) / $charge}]
}

# ln(1 + e^x) without overflow
proc furrow::ekv::softplus {x} {
    if {$x > 35.0} {
        return $x
    }
    if {$x < -35.0} {
        return [expr {exp($x)}]
    }
    return [expr {log(1.0 + exp($x))}]
}

proc furrow::ekv::interpolation {x} {
    set s [softplus [expr {$x / 2.0}]]
    return [expr {$s * $s}]
}

# EKV CORE
# Forward and reverse currents from V_P - V_SB and V_P - V_DB. The threshold
# follows the body effect through gamma and phi, the slope factor falls with
# V_SB, and it also drifts with the inversion level as (1 + ic)^n_ic.
# Returns {i_d ic}: the core current and its forward inversion coefficient.
proc furrow::ekv::core {model vgs vds vsb} {
    set u_t [dict get $model u_t]
    set phi [dict get $model phi]
    set n0 [dict get $model n0]
    set vt [expr {[dict get $model vt0] + [dict get $model gamma] * (sqrt($phi + $vsb) - sqrt($phi))}]
    set n [expr {1.0 + ($n0 - 1.0) * sqrt($phi / ($phi + $vsb))}]
    set bare [interpolation [expr {($vgs - $vt) / ($n * $u_t)}]]
    set forward [expr {($vgs - $vt) / ($n * (1.0 + $bare) ** [dict get $model n_ic] * $u_t)}]
    set ic [interpolation $forward]
    set ir [interpolation [expr {$forward - $vds / $u_t}]]
    set specific [expr {[dict get $model is] * $n / $n0}]
    set id [expr {$specific * ($ic - $ir) / (1.0 + [dict get $model theta] * 2.0 * $n * $u_t * sqrt($ic))}]
    return [list $id $ic]
}

# V_GS at which the core reaches inversion coefficient ic at v_ref,
# held inside the swept range
proc furrow::ekv::gate_for_ic {model ic vsb low high} {
    set v_ref [dict get $model v_ref]
    if {[lindex [core $model $low $v_ref $vsb] 1] >= $ic} {
        return $low
    }
    if {[lindex [core $model $high $v_ref $vsb] 1] <= $ic} {
        return $high
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [core $model $middle $v_ref $vsb] 1] < $ic} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# The same by Newton steps in ln ic on a bare flat model (one without its
# table), from a guess. The steps fall back to bisection where they leave the
# bracket, so that a level outside the range ends at the nearer end, as in
# gate_for_ic.
proc furrow::ekv::gate_at_ic {bare ic vsb low high guess} {
    set target [expr {log($ic)}]
    set v [expr {$guess eq "" || $guess <= $low || $guess >= $high ? ($low + $high) / 2.0 : $guess}]
    for {set step 0} {$step < 100} {incr step} {
        lassign [inversion $bare $v $vsb] level slope
        set value [expr {log($level) - $target}]
        if {$value < 0.0} {
            set low $v
        } elseif {$value > 0.0} {
            set high $v
        } else {
            return $v
        }
        set next [expr {$slope > 0.0 ? $v - $value / $slope : ($low + $high) / 2.0}]
        if {abs($next - $v) < 1e-10 && abs($value) < 1e-6} {
            return $next
        }
        if {$next <= $low || $next >= $high} {
            set next [expr {($low + $high) / 2.0}]
        }
        if {$high - $low < 1e-14} {
            return $next
        }
        set v $next
    }
    return $v
}

# Forward inversion coefficient of a bare flat model and d ln ic / d V_GS
proc furrow::ekv::inversion {bare vgs vsb} {
    lassign $bare u_t phi n0 vt0 gamma is theta n_ic
    set vt [expr {$vt0 + $gamma * (sqrt($phi + $vsb) - sqrt($phi))}]
    set n [expr {1.0 + ($n0 - 1.0) * sqrt($phi / ($phi + $vsb))}]
    lassign [interpolation_slope [expr {($vgs - $vt) / ($n * $u_t)}]] bare_level bare_slope
    set power [expr {(1.0 + $bare_level) ** $n_ic}]
    set forward [expr {($vgs - $vt) / ($n * $power * $u_t)}]
    set forward_vgs [expr {1.0 / ($n * $power * $u_t) - $forward * $n_ic * $bare_slope / ((1.0 + $bare_level) * $n * $u_t)}]
    lassign [interpolation_slope $forward] ic ic_slope
    return [list $ic [expr {$ic > 0.0 ? $ic_slope * $forward_vgs / $ic : 0.0}]]
}

# The interpolation function and its slope, clamped as softplus is
proc furrow::ekv::interpolation_slope {x} {
    set z [expr {$x / 2.0}]
    if {$z > 35.0} {
        return [list [expr {$z * $z}] $z]
    }
    if {$z < -35.0} {
        set level [expr {exp($z) * exp($z)}]
        return [list $level $level]
    }
    set e [expr {exp($z)}]
    set soft [expr {log(1.0 + $e)}]
    return [list [expr {$soft * $soft}] [expr {$soft * $e / (1.0 + $e)}]]
}

# TABLE CORRECTION
# The lambda table holds, at each V_SB of the grid and each inversion level,
# ln I_D at v_ref (anchor) and d ln I_D / d V_DS on the intervals of the
# table's V_DS list, both from the kit's sweep. prepare turns them into
# ln(I_sweep / I_core) on the table's points.
proc furrow::ekv::prepare {model} {
    if {![dict exists $model lambda]} {
        # A model without a table is the bare core
        dict set model lnm {}
        return $model
    }
    set table [dict get $model lambda]
    set vds_list [dict get $table vds]
    set v_ref [dict get $model v_ref]
    set ref_index [lsearch -real $vds_list $v_ref]
    if {$ref_index < 0} {
        error "furrow: v_ref $v_ref is not in the lambda table's V_DS list"
    }
    lassign [dict get $model vgs_range] low high
    set bare [list [dict get $model u_t] [dict get $model phi] [dict get $model n0] [dict get $model vt0] \
        [dict get $model gamma] [dict get $model is] [dict get $model theta] [dict get $model n_ic] {}]
    set lnm {}
    foreach vsb [dict get $table vsb] anchors [dict get $table anchor] rows [dict get $table values] {
        set plane {}
        set vgs ""
        foreach ic [dict get $table ic] anchor $anchors row $rows {
            set vgs [gate_at_ic $bare $ic $vsb $low $high $vgs]
            set line [line $bare $vds_list $ref_index $anchor $row $vgs $vsb]
            lappend plane $line
        }
        lappend lnm $plane
    }
    dict set model lnm $lnm
    dict set model log_ic [lmap ic [dict get $table ic] {expr {log($ic)}}]
    return $model
}

# One line of the table: ln(I_sweep / I_core) on the table's V_DS points at
# the V_GS of one inversion level and one V_SB
proc furrow::ekv::line {bare vds_list ref_index anchor row vgs vsb} {
    set count [llength $vds_list]
    set logs [lrepeat $count 0.0]
    lset logs $ref_index $anchor
    for {set j $ref_index} {$j < $count - 1} {incr j} {
        lset logs $j+1 [expr {[lindex $logs $j] + [lindex $row $j] * ([lindex $vds_list $j+1] - [lindex $vds_list $j])}]
    }
    for {set j $ref_index} {$j > 0} {incr j -1} {
        lset logs $j-1 [expr {[lindex $logs $j] - [lindex $row $j-1] * ([lindex $vds_list $j] - [lindex $vds_list $j-1])}]
    }
    set line {}
    foreach vds $vds_list value $logs {
        lappend line [expr {$value - log([lindex [evaluate $bare $vgs $vds $vsb] 0])}]
    }
    return $line
}

proc furrow::ekv::bracket {grid value} {
    set count [llength $grid]
    if {$value <= [lindex $grid 0]} {
        return [list 0 0.0]
    }
    if {$value >= [lindex $grid end]} {
        return [list [expr {$count - 2}] 1.0]
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $grid $middle] <= $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set span [expr {[lindex $grid $high] - [lindex $grid $low]}]
    return [list $low [expr {($value - [lindex $grid $low]) / $span}]]
}

proc furrow::ekv::correction {model vds ic vsb} {
    set lnm [dict get $model lnm]
    lassign [bracket [dict get $model lambda vsb] $vsb] k f_vsb
    lassign [bracket [dict get $model log_ic] [expr {log(max($ic, 1e-300))}]] i f_ic
    set grid [dict get $model lambda vds]
    lassign [bracket $grid $vds] j f_vds
    set sum 0.0
    foreach dk {0 1} wk [list [expr {1.0 - $f_vsb}] $f_vsb] {
        foreach di {0 1} wi [list [expr {1.0 - $f_ic}] $f_ic] {
            set value [hermite [lindex $lnm $k+$dk $i+$di] $grid $j $f_vds]
            set sum [expr {$sum + $wk * $wi * $value}]
        }
    }
    return $sum
}

# A line of the table between its V_DS points j and j + 1, at fraction t, by a
# monotone cubic (Fritsch and Butland's slopes at the points), so that
# d ln I_D / d V_DS is continuous across a point
proc furrow::ekv::hermite {line grid j t} {
    set h [expr {[lindex $grid $j+1] - [lindex $grid $j]}]
    set y0 [lindex $line $j]
    set y1 [lindex $line $j+1]
    set d0 [point_slope $line $grid $j]
    set d1 [point_slope $line $grid [expr {$j + 1}]]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    return [expr {(2.0 * $t3 - 3.0 * $t2 + 1.0) * $y0 + ($t3 - 2.0 * $t2 + $t) * $h * $d0 \
        + (-2.0 * $t3 + 3.0 * $t2) * $y1 + ($t3 - $t2) * $h * $d1}]
}

proc furrow::ekv::point_slope {line grid k} {
    set last [expr {[llength $grid] - 1}]
    if {$k == 0} {
        return [expr {([lindex $line 1] - [lindex $line 0]) / ([lindex $grid 1] - [lindex $grid 0])}]
    }
    if {$k == $last} {
        return [expr {([lindex $line $last] - [lindex $line $last-1]) / ([lindex $grid $last] - [lindex $grid $last-1])}]
    }
    set h0 [expr {[lindex $grid $k] - [lindex $grid $k-1]}]
    set h1 [expr {[lindex $grid $k+1] - [lindex $grid $k]}]
    set a [expr {([lindex $line $k] - [lindex $line $k-1]) / $h0}]
    set b [expr {([lindex $line $k+1] - [lindex $line $k]) / $h1}]
    if {$a * $b <= 0.0} {
        return 0.0
    }
    set w1 [expr {2.0 * $h1 + $h0}]
    set w2 [expr {$h1 + 2.0 * $h0}]
    return [expr {($w1 + $w2) / ($w1 / $a + $w2 / $b)}]
}

# Drain current of a prepared model, magnitudes for either polarity
proc furrow::ekv::drain_current {model vgs vds vsb} {
    lassign [core $model $vgs $vds $vsb] id ic
    if {[dict get $model lnm] eq ""} {
        return $id
    }
    return [expr {$id * exp([correction $model $vds $ic $vsb])}]
}

# FLAT MODEL
# A fitted model as a flat list for the solver's inner loops: the core's
# parameters and, where it has a lambda table, the table's grids and the key
# of its lines. A line and the slopes at its points are worked out the first
# time that an evaluation needs them, because a device visits few of them.
# evaluate gives the current of drain_current and the slopes of ln I_D in
# V_GS, V_DS and V_SB.
proc furrow::ekv::flatten {model} {
    variable sources
    variable flat_count
    set bare [list [dict get $model u_t] [dict get $model phi] [dict get $model n0] [dict get $model vt0] \
        [dict get $model gamma] [dict get $model is] [dict get $model theta] [dict get $model n_ic] {}]
    if {![dict exists $model lambda]} {
        return $bare
    }
    set table [dict get $model lambda]
    set vds_list [dict get $table vds]
    set ref_index [lsearch -real $vds_list [dict get $model v_ref]]
    if {$ref_index < 0} {
        error "furrow: v_ref [dict get $model v_ref] is not in the lambda table's V_DS list"
    }
    set key [incr flat_count]
    set sources($key) [list $bare $vds_list $ref_index {*}[dict get $model vgs_range] [dict get $table vsb] \
        [dict get $table ic] [dict get $table anchor] [dict get $table values]]
    return [lreplace $bare 8 8 [list [dict get $table vsb] [lmap ic [dict get $table ic] {expr {log($ic)}}] $vds_list $key]]
}

# Line k, i of a flat model's table (V_SB point k, inversion level i) and its slopes
proc furrow::ekv::table_line {key k i} {
    variable sources
    lassign $sources($key) bare vds_list ref_index low high vsb_list ic_list anchors values
    set vsb [lindex $vsb_list $k]
    set vgs [gate_at_ic $bare [lindex $ic_list $i] $vsb $low $high ""]
    set values [line $bare $vds_list $ref_index [lindex $anchors $k $i] [lindex $values $k $i] $vgs $vsb]
    set slopes {}
    for {set j 0} {$j < [llength $vds_list]} {incr j} {
        lappend slopes [point_slope $values $vds_list $j]
    }
    return [list $values $slopes]
}

# The four lines around V_SB point k and inversion level i, as a list over
# the V_DS intervals of {y0 d0 y1 d1} of each line: its values and slopes at
# the ends of the interval
proc furrow::ekv::table_cell {key k i} {
    variable lines
    set ends {}
    foreach row [list $k [expr {$k + 1}]] {
        foreach level [list $i [expr {$i + 1}]] {
            if {![info exists lines($key,$row,$level)]} {
                set lines($key,$row,$level) [table_line $key $row $level]
            }
            lappend ends $lines($key,$row,$level)
        }
    }
    set cell {}
    for {set j 0} {$j < [llength [lindex $ends 0 0]] - 1} {incr j} {
        set segment {}
        foreach pair $ends {
            lassign $pair values slopes
            lappend segment [lindex $values $j] [lindex $slopes $j] [lindex $values $j+1] [lindex $slopes $j+1]
        }
        lappend cell $segment
    }
    return $cell
}

# The grid interval of value and the fraction into it, as bracket gives them,
# and whether value lies inside the grid, its first point included
proc furrow::ekv::locate {grid value} {
    set first [lindex $grid 0]
    if {$value <= $first} {
        return [list 0 0.0 [expr {$value == $first}]]
    }
    if {$value >= [lindex $grid end]} {
        return [list [expr {[llength $grid] - 2}] 1.0 0]
    }
    set low [lsearch -sorted -increasing -real -bisect $grid $value]
    set base [lindex $grid $low]
    return [list $low [expr {($value - $base) / ([lindex $grid $low+1] - $base)}] 1]
}

# The softplus terms of core are written out here, each with its slope
proc furrow::ekv::evaluate {flat vgs vds vsb} {
    lassign $flat u_t phi n0 vt0 gamma is theta n_ic table

    # Core, as in core
    set root_vsb [expr {sqrt($phi + $vsb)}]
    set vt [expr {$vt0 + $gamma * ($root_vsb - sqrt($phi))}]
    set n [expr {1.0 + ($n0 - 1.0) * sqrt($phi / ($phi + $vsb))}]
    set vt_vsb [expr {$gamma / (2.0 * $root_vsb)}]
    set n_vsb [expr {-($n0 - 1.0) * sqrt($phi) / (2.0 * $root_vsb ** 3)}]
    set drive [expr {$vgs - $vt}]
    set a [expr {$drive / ($n * $u_t)}]
    set a_vsb [expr {-$vt_vsb / ($n * $u_t) - $a * $n_vsb / $n}]
    set z [expr {$a / 2.0}]
    if {$z > 35.0} {
        set bare [expr {$z * $z}]
        set bare_slope $z
    } elseif {$z < -35.0} {
        set bare [expr {exp($z) * exp($z)}]
        set bare_slope $bare
    } else {
        set e [expr {exp($z)}]
        set soft [expr {log(1.0 + $e)}]
        set bare [expr {$soft * $soft}]
        set bare_slope [expr {$soft * $e / (1.0 + $e)}]
    }
    set power [expr {(1.0 + $bare) ** $n_ic}]
    set forward [expr {$drive / ($n * $power * $u_t)}]
    set log_power_a [expr {$n_ic * $bare_slope / (1.0 + $bare)}]
    set forward_vgs [expr {1.0 / ($n * $power * $u_t) - $forward * $log_power_a / ($n * $u_t)}]
    set forward_vsb [expr {-$vt_vsb / ($n * $power * $u_t) - $forward * ($n_vsb / $n + $log_power_a * $a_vsb)}]
    set z [expr {$forward / 2.0}]
    if {$z > 35.0} {
        set ic [expr {$z * $z}]
        set ic_slope $z
    } elseif {$z < -35.0} {
        set ic [expr {exp($z) * exp($z)}]
        set ic_slope $ic
    } else {
        set e [expr {exp($z)}]
        set soft [expr {log(1.0 + $e)}]
        set ic [expr {$soft * $soft}]
        set ic_slope [expr {$soft * $e / (1.0 + $e)}]
    }
    set z [expr {($forward - $vds / $u_t) / 2.0}]
    if {$z > 35.0} {
        set ir [expr {$z * $z}]
        set ir_slope $z
    } elseif {$z < -35.0} {
        set ir [expr {exp($z) * exp($z)}]
        set ir_slope $ir
    } else {
        set e [expr {exp($z)}]
        set soft [expr {log(1.0 + $e)}]
        set ir [expr {$soft * $soft}]
        set ir_slope [expr {$soft * $e / (1.0 + $e)}]
    }
    set specific [expr {$is * $n / $n0}]
    set root_ic [expr {sqrt($ic)}]
    set denominator [expr {1.0 + $theta * 2.0 * $n * $u_t * $root_ic}]
    set id [expr {$specific * ($ic - $ir) / $denominator}]

    # Slopes of ln I_D of the core
    set net [expr {$ic > $ir ? $ic - $ir : 1e-300}]
    set ic_vgs [expr {$ic_slope * $forward_vgs}]
    set ic_vsb [expr {$ic_slope * $forward_vsb}]
    set spread [expr {$root_ic > 0.0 ? $theta * $n * $u_t / ($root_ic * $denominator) : 0.0}]
    set d_vgs [expr {($ic_vgs - $ir_slope * $forward_vgs) / $net - $spread * $ic_vgs}]
    set d_vds [expr {$ir_slope / ($u_t * $net)}]
    set d_vsb [expr {($ic_vsb - $ir_slope * $forward_vsb) / $net - $spread * $ic_vsb + $n_vsb / $n \
        - $theta * 2.0 * $n_vsb * $u_t * $root_ic / $denominator}]
    if {$table eq ""} {
        return [list $id $d_vgs $d_vds $d_vsb]
    }

    # Table correction, as in correction
    variable cells
    lassign $table vsb_grid log_ic_grid vds_grid key
    set log_ic [expr {log(max($ic, 1e-300))}]
    lassign [locate $vsb_grid $vsb] k f_vsb inside_vsb
    lassign [locate $log_ic_grid $log_ic] i f_ic inside_ic
    lassign [locate $vds_grid $vds] j t inside_vds
    if {![info exists cells($key,$k,$i)]} {
        set cells($key,$k,$i) [table_cell $key $k $i]
    }
    lassign [lindex $cells($key,$k,$i) $j] y00 d00 z00 e00 y01 d01 z01 e01 y10 d10 z10 e10 y11 d11 z11 e11
    set h [expr {[lindex $vds_grid $j+1] - [lindex $vds_grid $j]}]
    set t2 [expr {$t * $t}]
    set t3 [expr {$t2 * $t}]
    set c0 [expr {2.0 * $t3 - 3.0 * $t2 + 1.0}]
    set c1 [expr {($t3 - 2.0 * $t2 + $t) * $h}]
    set c2 [expr {-2.0 * $t3 + 3.0 * $t2}]
    set c3 [expr {($t3 - $t2) * $h}]
    set v00 [expr {$c0 * $y00 + $c1 * $d00 + $c2 * $z00 + $c3 * $e00}]
    set v01 [expr {$c0 * $y01 + $c1 * $d01 + $c2 * $z01 + $c3 * $e01}]
    set v10 [expr {$c0 * $y10 + $c1 * $d10 + $c2 * $z10 + $c3 * $e10}]
    set v11 [expr {$c0 * $y11 + $c1 * $d11 + $c2 * $z11 + $c3 * $e11}]
    if {$inside_vds} {
        set r0 [expr {(6.0 * $t2 - 6.0 * $t) / $h}]
        set r1 [expr {3.0 * $t2 - 4.0 * $t + 1.0}]
        set r2 [expr {(6.0 * $t - 6.0 * $t2) / $h}]
        set r3 [expr {3.0 * $t2 - 2.0 * $t}]
        set r00 [expr {$r0 * $y00 + $r1 * $d00 + $r2 * $z00 + $r3 * $e00}]
        set r01 [expr {$r0 * $y01 + $r1 * $d01 + $r2 * $z01 + $r3 * $e01}]
        set r10 [expr {$r0 * $y10 + $r1 * $d10 + $r2 * $z10 + $r3 * $e10}]
        set r11 [expr {$r0 * $y11 + $r1 * $d11 + $r2 * $z11 + $r3 * $e11}]
    } else {
        lassign {0.0 0.0 0.0 0.0} r00 r01 r10 r11
    }
    set w_vsb [expr {1.0 - $f_vsb}]
    set w_ic [expr {1.0 - $f_ic}]
    set sum [expr {0.0 + $w_vsb * $w_ic * $v00}]
    set sum [expr {$sum + $w_vsb * $f_ic * $v01}]
    set sum [expr {$sum + $f_vsb * $w_ic * $v10}]
    set sum [expr {$sum + $f_vsb * $f_ic * $v11}]
    set c_vds [expr {$w_vsb * ($w_ic * $r00 + $f_ic * $r01) + $f_vsb * ($w_ic * $r10 + $f_ic * $r11)}]
    set c_log_ic 0.0
    if {$inside_ic} {
        set span [expr {[lindex $log_ic_grid $i+1] - [lindex $log_ic_grid $i]}]
        set c_log_ic [expr {($w_vsb * ($v01 - $v00) + $f_vsb * ($v11 - $v10)) / $span}]
    }
    set c_vsb 0.0
    if {$inside_vsb} {
        set span [expr {[lindex $vsb_grid $k+1] - [lindex $vsb_grid $k]}]
        set c_vsb [expr {($w_ic * ($v10 - $v00) + $f_ic * ($v11 - $v01)) / $span}]
    }
    set ratio_vgs [expr {$ic > 0.0 ? $ic_vgs / $ic : 0.0}]
    set ratio_vsb [expr {$ic > 0.0 ? $ic_vsb / $ic : 0.0}]
    return [list [expr {$id * exp($sum)}] [expr {$d_vgs + $c_log_ic * $ratio_vgs}] [expr {$d_vds + $c_vds}] \
        [expr {$d_vsb + $c_log_ic * $ratio_vsb + $c_vsb}]]
}
