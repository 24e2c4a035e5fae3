namespace eval furrow::solve {
    variable floor 1e-12
    variable ceiling 1e-5
    variable per_decade 10
    variable newton_steps 100
    variable bisection_steps 45
    variable limit ""
}

# DESIGN FILE
proc furrow::solve::load_design {path} {
    if {![file exists $path]} {
        error "furrow: design file $path is missing"
    }
    set design [furrow::read_setting $path design "design file"]
    foreach key {m m_prime nmos_unit pmos_unit} {
        if {![dict exists $design $key]} {
            error "furrow: design file $path has no $key"
        }
    }
    foreach key {m m_prime} {
        set value [dict get $design $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "furrow: design file $path: $key must be a positive whole number, not '$value'"
        }
    }
    if {![dict exists $design resistor] && ![dict exists $design trim]} {
        error "furrow: design file $path has neither resistor nor trim"
    }
    return $design
}

# DEVICES
# A device entry is {type T w W l L ?series N?}. The fits hold a grid of widths
# and lengths per type. ln I_D is interpolated in ln L between fitted lengths
# and ln(I_D / W) in ln W between fitted widths, so a device inside a cell of
# the grid gets the bilinear interpolation of its four corners. A stack of N
# equal devices is taken as one device of N times the length (I_D / N at the
# same voltages).
proc furrow::solve::device_current {fit entry vgs vds vsb} {
    set type [dict get $entry type]
    if {![dict exists $fit mos $type]} {
        error "furrow: the fits of corner [dict get $fit corner] hold no $type"
    }
    set w [dict get $entry w]
    set l [dict get $entry l]
    set series [expr {[dict exists $entry series] ? [dict get $entry series] : 1}]
    set widths [lsort -real [dict keys [dict get $fit mos $type widths]]]
    if {$w < [lindex $widths 0] || $w > [lindex $widths end]} {
        error "furrow: $type W=$w um lies outside the fitted widths [lindex $widths 0] to [lindex $widths end] um"
    }
    set log_density 0.0
    foreach {w_fit w_weight} [neighbours $widths $w] {
        set lengths [lsort -real [dict keys [dict get $fit mos $type widths $w_fit lengths]]]
        if {$l < [lindex $lengths 0] || $l > [lindex $lengths end]} {
            error "furrow: $type L=$l um lies outside the fitted lengths [lindex $lengths 0] to [lindex $lengths end] um"
        }
        foreach {l_fit l_weight} [neighbours $lengths $l] {
            set current [furrow::ekv::drain_current [model $fit $type $w_fit $l_fit] $vgs $vds $vsb]
            set log_density [expr {$log_density + $w_weight * $l_weight * log(max($current, 1e-300) / $w_fit)}]
        }
    }
    return [expr {exp($log_density) * $w / $series}]
}

# Fitted values around x, each with its weight for interpolation in ln x:
# x alone where it is fitted, else the two that bracket it
proc furrow::solve::neighbours {values x} {
    set exact [lsearch -exact -real $values $x]
    if {$exact >= 0} {
        return [list [lindex $values $exact] 1.0]
    }
    lassign [furrow::ekv::bracket $values $x] j fraction
    set low [lindex $values $j]
    set high [lindex $values $j+1]
    set t [expr {(log($x) - log($low)) / (log($high) - log($low))}]
    return [list $low [expr {1.0 - $t}] $high $t]
}

# Prepared models are kept, because prepare inverts the core many times
proc furrow::solve::model {fit type w l} {
    variable models
    # Two fit sets of one corner (a test's and the kit's) differ in their parameters
    set entry [dict get $fit mos $type widths $w lengths $l]
    set key [list [dict get $fit corner] [dict get $fit kit] $type $w $l [dict get $fit u_t] \
        [dict get $entry vt0] [dict get $entry n0] [dict get $entry is]]
    if {![info exists models($key)]} {
        set models($key) [furrow::fit::model $fit $type $w $l]
    }
    return $models($key)
}

# Fitted parameters at the fitted width nearest to a device's width in ln W
# and the fitted length nearest to its length
proc furrow::solve::nearest_fit {fit entry} {
    set type [dict get $entry type]
    set widths [lsort -real [dict keys [dict get $fit mos $type widths]]]
    set w [dict get $entry w]
    set near_w [lindex $widths 0]
    foreach width $widths {
        if {abs(log($width / $w)) < abs(log($near_w / $w))} {
            set near_w $width
        }
    }
    set lengths [lsort -real [dict keys [dict get $fit mos $type widths $near_w lengths]]]
    lassign [furrow::ekv::bracket $lengths [dict get $entry l]] j fraction
    set near_l [lindex $lengths [expr {$fraction < 0.5 ? $j : min($j + 1, [llength $lengths] - 1)}]]
    return [dict get $fit mos $type widths $near_w lengths $near_l]
}

# Inversion coefficient of a device at its operating point
proc furrow::solve::inversion {fit entry current} {
    set is_square [dict get [nearest_fit $fit $entry] is_square]
    set series [expr {[dict exists $entry series] ? [dict get $entry series] : 1}]
    return [expr {$current / ($is_square * [dict get $entry w] / ([dict get $entry l] * $series))}]
}

proc furrow::solve::region {ic} {
    if {$ic < 0.1} {
        return weak
    }
    if {$ic < 10.0} {
        return moderate
    }
    return strong
}

# V_GS at which a device carries current, by bisection. drain is a command
# prefix that gives V_DS from V_GS (a diode passes its own V_GS).
proc furrow::solve::gate_for {fit entry current drain vsb} {
    variable bisection_steps
    set low -0.4
    set high 1.8
    if {[device_current $fit $entry $high [{*}$drain $high] $vsb] < $current} {
        return -code error -errorcode {FURROW CANNOT_CARRY} \
            "furrow: [dict get $entry type] cannot carry [format %.3g $current] A below V_GS = 1.8 V"
    }
    for {set step 0} {$step < $bisection_steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[device_current $fit $entry $middle [{*}$drain $middle] $vsb] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc furrow::solve::same {value} {
    return $value
}

# RESISTOR
# A single res_xhigh_po, or the trim chain at a code: the fixed units, the
# units of every segment whose bit is clear, and the on-resistance of the
# switch across every segment whose bit is set.
proc furrow::solve::resistance {fit design code vdd} {
    if {[dict exists $design resistor]} {
        set entry [dict get $design resistor]
        return [resistor_value $fit [dict get $entry w] [dict get $entry l]]
    }
    set trim [dict get $design trim]
    set unit [dict get $trim unit]
    regexp {_(\d+)p(\d+)$} [dict get $unit type] -> whole part
    set width "$whole.$part"
    set unit_r [resistor_value $fit $width [dict get $unit l]]
    set total [expr {[dict get $trim fixed] * $unit_r}]
    set switch [dict get $fit switch nfet_01v8]
    for {set bit 0} {$bit < [dict get $trim bits]} {incr bit} {
        if {($code >> $bit) & 1} {
            set r_on [furrow::fit::interpolate [dict get $switch vgs] [lindex [dict get $switch r_on] 0] $vdd]
            set scale [expr {double([dict get $switch w]) / [dict get $trim switch w]}]
            set total [expr {$total + $r_on * $scale}]
        } else {
            set total [expr {$total + (1 << $bit) * $unit_r}]
        }
    }
    return $total
}

proc furrow::solve::resistor_value {fit width l} {
    set table [dict get $fit res res_xhigh_po]
    set key ""
    foreach fitted [dict keys $table] {
        if {abs($fitted - $width) < 1e-6} {
            set key $fitted
        }
    }
    if {$key eq ""} {
        error "furrow: no res_xhigh_po fit at W = $width um"
    }
    return [expr {[dict get $table $key r_ends] + [dict get $table $key r_length] * $l}]
}

# LOOP
# Everything that follows from a trial I_OUT at one supply: the pfet mirror
# sets I_REF, M1 sets V_ng, and M2 (under its cascode where the design has
# one) then carries I_M2. The loop closes where the residual ln(I_M2 / I_OUT)
# is zero.
proc furrow::solve::operating_point {fit design vdd i_out options} {
    set m [dict get $design m]
    set n_unit [dict get $design nmos_unit]
    set m1 [expr {[dict exists $design m1_unit] ? [dict get $design m1_unit] : $n_unit}]
    set p_unit [dict get $design pmos_unit]
    set r [dict get $options resistance]

    # P1 carries I_OUT in m' units, P2 feeds M1 from one (or from the unit
    # counts of pmos_groups, where the design has them). With a pfet cascode
    # both mirror halves see the same V_SD, otherwise P1 is a diode and P2's
    # V_SD is V_DD - V_ng.
    lassign [mirror_units $design] p1_units p2_units
    set p_cascode [dict exists $design cascode_p]
    set unit_current [expr {$i_out / $p1_units}]
    set v_sg [gate_for $fit $p_unit $unit_current furrow::solve::same 0.0]
    set v_pg [expr {$vdd - $v_sg}]

    # P2 and M1 meet at V_ng
    set low 0.0
    set high [expr {$vdd - 0.01}]
    variable bisection_steps
    for {set step 0} {$step < $bisection_steps} {incr step} {
        set v_ng [expr {($low + $high) / 2.0}]
        set v_sd2 [expr {$p_cascode ? $v_sg : $vdd - $v_ng}]
        set i_ref [expr {$p2_units * [device_current $fit $p_unit $v_sg $v_sd2 0.0]}]
        if {[device_current $fit $m1 $v_ng $v_ng 0.0] < $i_ref} {
            set low $v_ng
        } else {
            set high $v_ng
        }
    }
    set v_ng [expr {($low + $high) / 2.0}]

    # M2 and its cascode
    set v_s [expr {$i_out * $r}]
    set vsb2 [expr {[dict get $options bulk] eq "source" ? 0.0 : $v_s}]
    if {[dict exists $design cascode_n]} {
        set v_x [cascode_drain $fit $design $vdd $i_out $v_pg $options]
    } else {
        set v_x $v_pg
    }
    set i_m2 [expr {$m * [device_current $fit $n_unit [expr {$v_ng - $v_s}] [expr {$v_x - $v_s}] $vsb2]}]
    if {$i_m2 <= 0.0 || $v_x <= $v_s} {
        return -code error -errorcode {FURROW CANNOT_CARRY} \
            "furrow: at [format %.3g $i_out] A the resistor drop leaves M2 no drain voltage"
    }
    return [dict create i_out $i_out i_ref $i_ref i_m2 $i_m2 v_pg $v_pg v_ng $v_ng v_s $v_s v_x $v_x \
        residual [expr {log($i_m2 / $i_out)}]]
}

proc furrow::solve::mirror_units {design} {
    if {[dict exists $design pmos_groups P1] && [dict exists $design pmos_groups P2]} {
        return [list [dict get $design pmos_groups P1] [dict get $design pmos_groups P2]]
    }
    return [list [dict get $design m_prime] 1]
}

# M2's drain under the nfet cascode, whose gate sits at the bias diodes'
# V_GS sum for the bias current (a copy of the pfet unit current)
proc furrow::solve::cascode_drain {fit design vdd i_out v_pg options} {
    set bias [dict get $design bias]
    set cascode [dict get $design cascode_n]
    set p_unit [dict get $design pmos_unit]
    set i_bias [expr {$i_out / [lindex [mirror_units $design] 0] * [dict get $bias pvc w] / [dict get $p_unit w]}]
    set v_nb1 [gate_for $fit [dict get $bias nb1] $i_bias furrow::solve::same 0.0]
    set v_nb2 [gate_for $fit [dict get $bias nb2] $i_bias furrow::solve::same $v_nb1]
    set v_vc [expr {$v_nb1 + $v_nb2}]
    set low 0.0
    set high $v_vc
    variable bisection_steps
    for {set step 0} {$step < $bisection_steps} {incr step} {
        set v_x [expr {($low + $high) / 2.0}]
        if {[device_current $fit $cascode [expr {$v_vc - $v_x}] [expr {$v_pg - $v_x}] $v_x] > $i_out} {
            set low $v_x
        } else {
            set high $v_x
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# ROOTS
# Brackets sign changes of the residual on a log grid, refines each by Newton
# steps in ln I_OUT that fall back to bisection when they leave the bracket,
# and keeps the stable root (residual falling) with the largest current.
proc furrow::solve::roots {fit design vdd options} {
    variable floor
    variable ceiling
    variable per_decade
    variable limit
    set limit ""
    set grid {}
    set count [expr {int(round(log10($ceiling / $floor) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        set current [expr {$floor * 10.0 ** (double($i) / $per_decade)}]
        # A current that the circuit cannot carry has no operating point
        try {
            set residual [dict get [operating_point $fit $design $vdd $current $options] residual]
        } trap {FURROW CANNOT_CARRY} {message} {
            set residual ""
            if {$limit eq ""} {
                set limit [string map {"furrow: " ""} $message]
            }
        }
        lappend grid $current $residual
    }
    set found {}
    foreach {a ra} [lrange $grid 0 end-2] {b rb} [lrange $grid 2 end] {
        if {$ra eq "" || $rb eq ""} {
            continue
        }
        if {($ra > 0.0) != ($rb > 0.0)} {
            lappend found [list [refine $fit $design $vdd $options $a $b $ra] [expr {$rb < $ra ? "stable" : "unstable"}]]
        }
    }
    return $found
}

proc furrow::solve::refine {fit design vdd options low high r_low} {
    variable newton_steps
    set x [expr {(log($low) + log($high)) / 2.0}]
    set a [expr {log($low)}]
    set b [expr {log($high)}]
    for {set step 0} {$step < $newton_steps} {incr step} {
        set r [dict get [operating_point $fit $design $vdd [expr {exp($x)}] $options] residual]
        if {abs($r) < 1e-9} {
            break
        }
        if {($r > 0.0) == ($r_low > 0.0)} {
            set a $x
        } else {
            set b $x
        }
        set h 1e-4
        set r_step [dict get [operating_point $fit $design $vdd [expr {exp($x + $h)}] $options] residual]
        set slope [expr {($r_step - $r) / $h}]
        set next [expr {$slope != 0.0 ? $x - $r / $slope : ($a + $b) / 2.0}]
        if {$next <= $a || $next >= $b} {
            set next [expr {($a + $b) / 2.0}]
        }
        if {abs($next - $x) < 1e-10} {
            set x $next
            break
        }
        set x $next
    }
    return [expr {exp($x)}]
}

# ONE SUPPLY POINT
proc furrow::solve::point {fit design vdd options} {
    variable floor
    set found [roots $fit $design $vdd $options]
    set rejected [list [dict create i_out 0.0 reason "zero root of eq. (11)"]]
    set kept ""
    foreach root [lsort -real -decreasing -index 0 $found] {
        lassign $root current stability
        if {$current < $floor} {
            lappend rejected [dict create i_out $current reason "below 1 pA"]
        } elseif {$kept eq "" && $stability eq "stable"} {
            set kept $current
        } elseif {$stability eq "stable"} {
            lappend rejected [dict create i_out $current reason "stable, below the kept root"]
        } else {
            lappend rejected [dict create i_out $current reason unstable]
        }
    }
    if {$kept eq ""} {
        variable limit
        set reason [expr {$limit eq "" ? "" : " ($limit)"}]
        error [format "furrow: no nonzero root at V_DD = %g V: the loop has only the zero root between 1 pA and 10 uA%s" $vdd $reason]
    }
    set op [operating_point $fit $design $vdd $kept $options]
    return [dict merge $op [dict create root nonzero rejected $rejected]]
}

# The stable root next to a guess, for sweeps that move in small steps.
# Falls back to the full search where no falling crossing is found nearby.
proc furrow::solve::point_near {fit design vdd options guess} {
    foreach spread {0.02 0.05 0.1 0.2 0.5} {
        set low [expr {$guess * exp(-$spread)}]
        set high [expr {$guess * exp($spread)}]
        try {
            set r_low [dict get [operating_point $fit $design $vdd $low $options] residual]
            set r_high [dict get [operating_point $fit $design $vdd $high $options] residual]
        } trap {FURROW CANNOT_CARRY} {} {
            continue
        }
        if {$r_low > 0.0 && $r_high < 0.0} {
            set kept [refine $fit $design $vdd $options $low $high $r_low]
            set op [operating_point $fit $design $vdd $kept $options]
            return [dict merge $op [dict create root nonzero rejected \
                [list [dict create i_out 0.0 reason "zero root of eq. (11)"]] search near]]
        }
    }
    return [dict merge [point $fit $design $vdd $options] [dict create search full]]
}

proc furrow::solve::regions {fit design op} {
    set i_out [dict get $op i_out]
    set m [dict get $design m]
    set n_unit [dict get $design nmos_unit]
    set m1 [expr {[dict exists $design m1_unit] ? [dict get $design m1_unit] : $n_unit}]
    set p_unit [dict get $design pmos_unit]
    lassign [mirror_units $design] p1_units p2_units
    set result [dict create \
        M1 [region [inversion $fit $m1 [dict get $op i_ref]]] \
        M2 [region [inversion $fit $n_unit [expr {$i_out / $m}]]] \
        P1 [region [inversion $fit $p_unit [expr {$i_out / $p1_units}]]] \
        P2 [region [inversion $fit $p_unit [expr {[dict get $op i_ref] / $p2_units}]]]]
    if {[dict exists $design cascode_n]} {
        dict set result M2C [region [inversion $fit [dict get $design cascode_n] $i_out]]
    }
    return $result
}

# SUPPLY SWEEP
# S is eq. (18) by a central difference of 5 mV on the solved loop.
# With near, every point after the first starts from the one before and
# lists only the zero root as rejected.
proc furrow::solve::sweep {fit design from to step options {search full}} {
    set count [expr {int(round(($to - $from) / $step)) + 1}]
    if {$count < 1 || $count > 1000} {
        error "furrow: the supply range $from:$to:$step gives $count points"
    }
    set points {}
    set guess ""
    for {set i 0} {$i < $count} {incr i} {
        set vdd [expr {$from + $i * $step}]
        if {$search eq "near" && $guess ne ""} {
            set op [point_near $fit $design $vdd $options $guess]
        } else {
            set op [point $fit $design $vdd $options]
        }
        set guess [dict get $op i_out]
        set up [dict get [point_near $fit $design [expr {$vdd + 0.005}] $options $guess] i_out]
        set down [dict get [point_near $fit $design [expr {$vdd - 0.005}] $options $guess] i_out]
        dict set op vdd [format %.4g $vdd]
        dict set op s [expr {$vdd / [dict get $op i_out] * ($up - $down) / 0.01}]
        dict set op regions [regions $fit $design $op]
        lappend points $op
    }
    return $points
}

proc furrow::solve::options {fit design args} {
    set options [dict create code 16 bulk vss]
    foreach {key value} $args {
        dict set options $key $value
    }
    if {[dict get $options bulk] ni {vss source}} {
        error "furrow: M2's bulk is vss or source, not [dict get $options bulk]"
    }
    dict set options resistance [resistance $fit $design [dict get $options code] 1.5]
    return $options
}

# CLOSED FORMS
proc furrow::solve::eq12 {k r m m_prime lambda1 vgs1 lambda2 vdd vgs4} {
    set root [expr {sqrt(2.0 / ($k * $r * $r)) * (sqrt(1.0 / ($m_prime * (1.0 + $lambda1 * $vgs1))) \
        - sqrt(1.0 / ($m * (1.0 + $lambda2 * ($vdd - $vgs4)))))}]
    return [expr {$root * $root}]
}

proc furrow::solve::eq13 {n_s v_th r m m_prime} {
    return [expr {$n_s * $v_th / $r * log(double($m) / $m_prime)}]
}

proc furrow::solve::eq15 {k r lambda1 vgs1 lambda2 vdd vgs4 delta_vt} {
    set a [expr {sqrt(1.0 / (1.0 + $lambda1 * $vgs1)) - sqrt(1.0 / (1.0 + $lambda2 * ($vdd - $vgs4)))}]
    set root [expr {sqrt(1.0 / (2.0 * $k * $r * $r)) * ($a + sqrt($a * $a + 2.0 * $k * $r * $delta_vt))}]
    return [expr {$root * $root}]
}

proc furrow::solve::eq19 {lambda1 vgs1 lambda2 vdd vgs4 m m_prime} {
    set ratio [expr {sqrt($m_prime * (1.0 + $lambda1 * $vgs1) / ($m * (1.0 + $lambda2 * ($vdd - $vgs4))))}]
    return [expr {$lambda2 * $vdd / (1.0 + $lambda2 * ($vdd - $vgs4)) * $ratio / (1.0 - $ratio)}]
}

proc furrow::solve::eq20 {k r lambda1 vgs1 lambda2 vdd vgs4 delta_vt} {
    set drive [expr {2.0 * $k * $r * $delta_vt}]
    set a [expr {1.0 / sqrt(1.0 + $lambda1 * $vgs1) - 1.0 / sqrt(1.0 + $lambda2 * ($vdd - $vgs4))}]
    set top [expr {(1.0 + $a / sqrt($drive)) ** 2}]
    set bottom [expr {sqrt($drive * (1.0 + $lambda2 * ($vdd - $vgs4)))}]
    return [expr {$lambda2 * $vdd / (1.0 + $lambda2 * ($vdd - $vgs4)) * $top / $bottom}]
}
