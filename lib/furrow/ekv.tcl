namespace eval furrow::ekv {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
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
    set count [llength $vds_list]
    set lnm {}
    foreach vsb [dict get $table vsb] anchors [dict get $table anchor] rows [dict get $table values] {
        set plane {}
        foreach ic [dict get $table ic] anchor $anchors row $rows {
            set vgs [gate_for_ic $model $ic $vsb $low $high]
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
                lappend line [expr {$value - log([lindex [core $model $vgs $vds $vsb] 0])}]
            }
            lappend plane $line
        }
        lappend lnm $plane
    }
    dict set model lnm $lnm
    dict set model log_ic [lmap ic [dict get $table ic] {expr {log($ic)}}]
    return $model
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
