namespace eval furrow::solve {
    variable floor 1e-12
    variable ceiling 1e-5
    variable per_decade 10
    variable newton_steps 100
    variable inner_steps 100
    variable settle 1e-9        ;# V, a Newton step of a node solve below this ends it
    variable coarse 1e-3        ;# V, the same for the grid of the full search
    variable scanning 0         ;# 1 while the full search scans its grid
    variable limit ""
    variable evaluations 0      ;# device evaluations since the last reset
    variable guesses {}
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
#
# prepare finds the fits around a device and their weights once, and current
# evaluates the prepared device. Prepared devices are kept by the parameters
# of their fits, because two fit sets of one corner (a test's and the kit's)
# differ in them.
proc furrow::solve::prepare {fit entry} {
    variable prepared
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
    set key [list [dict get $fit corner] [dict get $fit kit] [dict get $fit u_t] $type $w $l $series]
    set corners {}
    foreach {w_fit w_weight} [neighbours $widths $w] {
        set lengths [lsort -real [dict keys [dict get $fit mos $type widths $w_fit lengths]]]
        if {$l < [lindex $lengths 0] || $l > [lindex $lengths end]} {
            error "furrow: $type L=$l um lies outside the fitted lengths [lindex $lengths 0] to [lindex $lengths end] um"
        }
        foreach {l_fit l_weight} [neighbours $lengths $l] {
            set fitted [dict get $fit mos $type widths $w_fit lengths $l_fit]
            lappend key $w_fit $l_fit [dict get $fitted vt0] [dict get $fitted n0] [dict get $fitted is]
            lappend corners [expr {$w_weight * $l_weight}] $w_fit $l_fit
        }
    }
    if {![info exists prepared($key)]} {
        set parts {}
        foreach {weight w_fit l_fit} $corners {
            lappend parts $weight [model $fit $type $w_fit $l_fit] $w_fit
        }
        set prepared($key) [list $type $w $series $parts [array size prepared]]
    }
    return $prepared($key)
}

# Current of a prepared device and the slopes of its ln I_D in V_GS, V_DS and V_SB
proc furrow::solve::current {device vgs vds vsb} {
    variable evaluations
    incr evaluations
    lassign $device type w series parts
    set log_density 0.0
    set d_vgs 0.0
    set d_vds 0.0
    set d_vsb 0.0
    foreach {weight flat w_fit} $parts {
        lassign [furrow::ekv::evaluate $flat $vgs $vds $vsb] current a b c
        set log_density [expr {$log_density + $weight * log(max($current, 1e-300) / $w_fit)}]
        set d_vgs [expr {$d_vgs + $weight * $a}]
        set d_vds [expr {$d_vds + $weight * $b}]
        set d_vsb [expr {$d_vsb + $weight * $c}]
    }
    return [list [expr {exp($log_density) * $w / $series}] $d_vgs $d_vds $d_vsb]
}

proc furrow::solve::device_current {fit entry vgs vds vsb} {
    return [lindex [current [prepare $fit $entry] $vgs $vds $vsb] 0]
}

# Device evaluations since the last reset. reset also drops the node
# voltages kept as first guesses and the mirrors kept by the full search, so
# that a count can be repeated.
proc furrow::solve::count {} {
    variable evaluations
    return $evaluations
}

proc furrow::solve::reset {} {
    variable evaluations
    variable guesses
    variable mirrors
    set evaluations 0
    set guesses {}
    array unset mirrors
}

# Entries of the devices of a design's core loop by their role
proc furrow::solve::core_entries {design} {
    set n_unit [dict get $design nmos_unit]
    set m1 [expr {[dict exists $design m1_unit] ? [dict get $design m1_unit] : $n_unit}]
    set entries [dict create n_unit $n_unit m1 $m1 p_unit [dict get $design pmos_unit]]
    if {[dict exists $design cascode_n]} {
        dict set entries cascode [dict get $design cascode_n]
        dict set entries nb1 [dict get $design bias nb1]
        dict set entries nb2 [dict get $design bias nb2]
    }
    return $entries
}

# Prepared devices of the core loop of a design, kept in its options
proc furrow::solve::core_devices {fit design} {
    set entries [core_entries $design]
    set devices [dict create]
    dict for {name entry} $entries {
        dict set devices $name [prepare $fit $entry]
    }
    return [list $entries $devices]
}

# The prepared devices of options where they were made for this design, else prepared here
proc furrow::solve::devices {fit design options} {
    if {[dict exists $options devices]} {
        lassign [dict get $options devices] entries devices
        if {$entries eq [core_entries $design]} {
            return $devices
        }
    }
    return [lindex [core_devices $fit $design] 1]
}

# FIRST GUESSES
# Each node solve starts from its last solution, carried to the new ln I_OUT
# by its slope, and by the change of slope since the solution before it
proc furrow::solve::recall {name x} {
    variable guesses
    if {![dict exists $guesses $name]} {
        return ""
    }
    lassign [dict get $guesses $name] at value slope before before_slope
    set distance [expr {$x - $at}]
    set bend 0.0
    if {$before ne "" && abs($at - $before) > 1e-6} {
        set bend [expr {($slope - $before_slope) / (2.0 * ($at - $before))}]
    }
    return [expr {$value + ($slope + $bend * $distance) * $distance}]
}

proc furrow::solve::remember {name x value slope} {
    variable guesses
    set before ""
    set before_slope ""
    if {[dict exists $guesses $name]} {
        lassign [dict get $guesses $name] before - before_slope
    }
    dict set guesses $name [list $x $value $slope $before $before_slope]
}

# NEWTON
# Root of an increasing function between low and high by Newton steps that
# fall back to bisection where a step leaves the bracket. f is a command
# prefix that takes x and gives {value slope ...}. A step towards an end that
# has not been tried tries that end, and where the function has the wrong sign
# there the root is that end, as a bisection would find it. Returns
# {x at data end}: the root, the x of the last evaluation and what f gave
# there, and low or high where the root is an end.
proc furrow::solve::newton {f low high guess} {
    variable inner_steps
    variable settle
    set first $low
    set last $high
    set open_low 1
    set open_high 1
    set x [expr {$guess eq "" ? ($low + $high) / 2.0 : min(max($guess, $low), $high)}]
    for {set step 0} {$step < $inner_steps} {incr step} {
        set data [{*}$f $x]
        lassign $data value slope
        if {$value == 0.0} {
            return [list $x $x $data ""]
        }
        if {$value < 0.0} {
            if {$x >= $last} {
                return [list $last $x $data high]
            }
            set low $x
            set open_low 0
        } else {
            if {$x <= $first} {
                return [list $first $x $data low]
            }
            set high $x
            set open_high 0
        }
        if {$high - $low < $settle} {
            return [list [expr {($low + $high) / 2.0}] $x $data ""]
        }
        set middle [expr {($low + $high) / 2.0}]
        set next [expr {$slope > 0.0 ? $x - $value / $slope : $middle}]
        if {abs($next - $x) < $settle} {
            if {abs($value) < 1e3 * $settle} {
                return [list $next $x $data ""]
            }
            # A small step where the value is not small comes from a slope that is not to be trusted
            set next $middle
        } elseif {$next >= $high} {
            set next [expr {$open_high ? $high : $middle}]
        } elseif {$next <= $low} {
            set next [expr {$open_low ? $low : $middle}]
        }
        set x $next
    }
    return [list $x $x $data ""]
}

# ln I_D of a diode-connected device against a target, and its slope in V_GS
proc furrow::solve::diode_balance {device target vsb vgs} {
    lassign [current $device $vgs $vgs $vsb] current d_vgs d_vds d_vsb
    return [list [expr {log(max($current, 1e-300)) - $target}] [expr {$d_vgs + $d_vds}] $d_vsb]
}

# V_GS at which a diode-connected device carries exp(target), with
# d V_GS / d target and d ln I_D / d V_SB there
proc furrow::solve::gate {device target vsb guess} {
    lassign [newton [list furrow::solve::diode_balance $device $target $vsb] -0.4 1.8 $guess] v at data end
    if {$end eq "high"} {
        return -code error -errorcode {FURROW CANNOT_CARRY} \
            "furrow: [lindex $device 0] cannot carry [format %.3g [expr {exp($target)}]] A below V_GS = 1.8 V"
    }
    lassign $data value slope d_vsb
    return [list $v [expr {$end eq "" ? 1.0 / $slope : 0.0}] $d_vsb]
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

# Flat models are kept, because two devices often share a fitted width and length
proc furrow::solve::model {fit type w l} {
    variable models
    # Two fit sets of one corner (a test's and the kit's) differ in their parameters
    set entry [dict get $fit mos $type widths $w lengths $l]
    set key [list [dict get $fit corner] [dict get $fit kit] $type $w $l [dict get $fit u_t] \
        [dict get $entry vt0] [dict get $entry n0] [dict get $entry is]]
    if {![info exists models($key)]} {
        dict set entry u_t [dict get $fit u_t]
        dict set entry v_ref [dict get $fit v_ref]
        set models($key) [furrow::ekv::flatten $entry]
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
# is zero. Every node voltage carries its slope in x = ln I_OUT, so that the
# residual's slope is known without a second operating point.
proc furrow::solve::operating_point {fit design vdd i_out options} {
    set devices [devices $fit $design $options]
    set m [dict get $design m]
    set r [dict get $options resistance]
    set x [expr {log($i_out)}]
    set p_unit [dict get $devices p_unit]
    set m1 [dict get $devices m1]

    # The mirror and M1 do not depend on R or M2, so the grid of the full
    # search keeps them for other designs with the same devices
    lassign [mirror_units $design] p1_units p2_units
    set p_cascode [dict exists $design cascode_p]
    variable scanning
    if {$scanning} {
        variable settle
        variable mirrors
        set key [list [lindex $p_unit 4] [lindex $m1 4] $p1_units $p2_units $p_cascode $vdd $i_out $settle]
        if {![info exists mirrors($key)]} {
            set mirrors($key) [mirror $p_unit $m1 $p1_units $p2_units $p_cascode $vdd $x]
        }
        lassign $mirrors($key) v_sg sg_x v_ng ng_x i_ref
        remember v_sg $x $v_sg $sg_x
        remember v_ng $x $v_ng $ng_x
    } else {
        lassign [mirror $p_unit $m1 $p1_units $p2_units $p_cascode $vdd $x] v_sg sg_x v_ng ng_x i_ref
    }
    set v_pg [expr {$vdd - $v_sg}]

    # M2 and its cascode
    set v_s [expr {$i_out * $r}]
    set at_source [expr {[dict get $options bulk] eq "source"}]
    set vsb2 [expr {$at_source ? 0.0 : $v_s}]
    if {[dict exists $design cascode_n]} {
        lassign [cascode_drain $devices $design $x $v_pg [expr {-$sg_x}]] v_x x_x
    } else {
        set v_x $v_pg
        set x_x [expr {-$sg_x}]
    }
    if {$v_x <= $v_s} {
        return -code error -errorcode {FURROW CANNOT_CARRY} \
            "furrow: at [format %.3g $i_out] A the resistor drop leaves M2 no drain voltage"
    }
    lassign [current [dict get $devices n_unit] [expr {$v_ng - $v_s}] [expr {$v_x - $v_s}] $vsb2] i_unit n_vgs n_vds n_vsb
    set i_m2 [expr {$m * $i_unit}]
    if {$i_m2 <= 0.0} {
        return -code error -errorcode {FURROW CANNOT_CARRY} \
            "furrow: at [format %.3g $i_out] A the resistor drop leaves M2 no drain voltage"
    }
    set slope [expr {$n_vgs * ($ng_x - $v_s) + $n_vds * ($x_x - $v_s) + ($at_source ? 0.0 : $n_vsb * $v_s) - 1.0}]
    return [dict create i_out $i_out i_ref $i_ref i_m2 $i_m2 v_pg $v_pg v_ng $v_ng v_s $v_s v_x $v_x \
        residual [expr {log($i_m2 / $i_out)}] slope $slope]
}

# P1 carries I_OUT in m' units, P2 feeds M1 from one (or from the unit
# counts of pmos_groups, where the design has them). With a pfet cascode both
# mirror halves see the same V_SD, otherwise P1 is a diode and P2's V_SD is
# V_DD - V_ng. Gives V_SG and V_ng with their slopes in x, and I_REF.
proc furrow::solve::mirror {p_unit m1 p1_units p2_units p_cascode vdd x} {
    lassign [gate $p_unit [expr {log(exp($x) / $p1_units)}] 0.0 [recall v_sg $x]] v_sg sg_x
    remember v_sg $x $v_sg $sg_x

    # P2 and M1 meet at V_ng
    set top [expr {$vdd - 0.01}]
    if {$p_cascode} {
        lassign [current $p_unit $v_sg $v_sg 0.0] i_p p_vgs p_vds
        set i_ref [expr {$p2_units * $i_p}]
        lassign [newton [list furrow::solve::diode_balance $m1 [expr {log($i_ref)}] 0.0] 0.0 $top \
            [recall v_ng $x]] v_ng at data end
        set ng_sg [expr {$end eq "" ? ($p_vgs + $p_vds) / [lindex $data 1] : 0.0}]
    } else {
        lassign [newton [list furrow::solve::mirror_balance $p_unit $m1 $p2_units $v_sg $vdd] 0.0 $top \
            [recall v_ng $x]] v_ng at data end
        lassign $data value slope log_ref ref_ng p_vgs
        set i_ref [expr {exp($log_ref + $ref_ng * ($v_ng - $at))}]
        set ng_sg [expr {$end eq "" ? $p_vgs / $slope : 0.0}]
    }
    set ng_x [expr {$ng_sg * $sg_x}]
    remember v_ng $x $v_ng $ng_x
    return [list $v_sg $sg_x $v_ng $ng_x $i_ref]
}

# M1 against P2 at V_ng, rising with V_ng: the value, its slope, ln I_REF and
# its slope in V_ng, and the value's slope in -V_SG of P2
proc furrow::solve::mirror_balance {p_unit m1 p2_units v_sg vdd v_ng} {
    lassign [current $p_unit $v_sg [expr {$vdd - $v_ng}] 0.0] i_p p_vgs p_vds
    lassign [current $m1 $v_ng $v_ng 0.0] i_1 d_vgs d_vds
    set log_ref [expr {log(max($p2_units * $i_p, 1e-300))}]
    return [list [expr {log(max($i_1, 1e-300)) - $log_ref}] [expr {$d_vgs + $d_vds + $p_vds}] $log_ref \
        [expr {-$p_vds}] $p_vgs]
}

proc furrow::solve::mirror_units {design} {
    if {[dict exists $design pmos_groups P1] && [dict exists $design pmos_groups P2]} {
        return [list [dict get $design pmos_groups P1] [dict get $design pmos_groups P2]]
    }
    return [list [dict get $design m_prime] 1]
}

# M2's drain under the nfet cascode, whose gate sits at the bias diodes'
# V_GS sum for the bias current (a copy of the pfet unit current), and its
# slope in ln I_OUT
proc furrow::solve::cascode_drain {devices design x v_pg pg_x} {
    set bias [dict get $design bias]
    set log_bias [expr {log(exp($x) / [lindex [mirror_units $design] 0] * [dict get $bias pvc w] / [dict get $design pmos_unit w])}]
    lassign [gate [dict get $devices nb1] $log_bias 0.0 [recall v_nb1 $x]] v_nb1 nb1_x
    remember v_nb1 $x $v_nb1 $nb1_x
    lassign [gate [dict get $devices nb2] $log_bias $v_nb1 [recall v_nb2 $x]] v_nb2 nb2_target nb2_vsb
    set nb2_x [expr {$nb2_target * (1.0 - $nb2_vsb * $nb1_x)}]
    remember v_nb2 $x $v_nb2 $nb2_x
    set v_vc [expr {$v_nb1 + $v_nb2}]
    set vc_x [expr {$nb1_x + $nb2_x}]
    lassign [newton [list furrow::solve::cascode_balance [dict get $devices cascode] $x $v_vc $v_pg] 0.0 $v_vc \
        [recall v_x $x]] v_x at data end
    lassign $data value slope c_vgs c_vds
    set x_x [expr {$end eq "" ? -(1.0 - $c_vgs * $vc_x - $c_vds * $pg_x) / $slope : 0.0}]
    remember v_x $x $v_x $x_x
    return [list $v_x $x_x]
}

# ln I_OUT over the cascode's current with its source at v_x, rising with v_x
proc furrow::solve::cascode_balance {cascode x v_vc v_pg v_x} {
    lassign [current $cascode [expr {$v_vc - $v_x}] [expr {$v_pg - $v_x}] $v_x] i_c c_vgs c_vds c_vsb
    return [list [expr {$x - log(max($i_c, 1e-300))}] [expr {$c_vgs + $c_vds - $c_vsb}] $c_vgs $c_vds]
}

# ROOTS
# Brackets sign changes of the residual on a log grid, refines each by Newton
# steps in ln I_OUT that fall back to bisection when they leave the bracket,
# and keeps the stable root (residual falling) with the largest current. In
# the order full the whole grid is scanned from the bottom, so that every
# root below the kept one is found as well. In the order top the grid is
# scanned from the top down and ends at the first falling crossing, which is
# the same kept root; only the roots above it are found.
proc furrow::solve::roots {fit design vdd options {order full}} {
    variable floor
    variable ceiling
    variable per_decade
    variable limit
    set limit ""
    set count [expr {int(round(log10($ceiling / $floor) * $per_decade))}]
    set found {}
    if {$order eq "top"} {
        set above ""
        for {set i $count} {$i >= 0} {incr i -1} {
            set current [expr {$floor * 10.0 ** (double($i) / $per_decade)}]
            set residual [grid_residual $fit $design $vdd $options $current]
            if {$residual ne "" && $above ne "" && ($residual > 0.0) != ([lindex $above 1] > 0.0)} {
                lassign $above b rb
                set op [refine $fit $design $vdd $options $current $b $residual]
                if {$rb < $residual} {
                    lappend found [list [dict get $op i_out] stable $op]
                    return $found
                }
                lappend found [list [dict get $op i_out] unstable $op]
            }
            set above [expr {$residual eq "" ? "" : [list $current $residual]}]
        }
        return $found
    }
    set grid {}
    for {set i 0} {$i <= $count} {incr i} {
        set current [expr {$floor * 10.0 ** (double($i) / $per_decade)}]
        lappend grid $current [grid_residual $fit $design $vdd $options $current]
    }
    foreach {a ra} [lrange $grid 0 end-2] {b rb} [lrange $grid 2 end] {
        if {$ra eq "" || $rb eq ""} {
            continue
        }
        if {($ra > 0.0) != ($rb > 0.0)} {
            set op [refine $fit $design $vdd $options $a $b $ra]
            lappend found [list [dict get $op i_out] [expr {$rb < $ra ? "stable" : "unstable"}] $op]
        }
    }
    return $found
}

# The residual at a point of the grid, or "" where the circuit cannot carry
# the current, which sets the limit named in a failure when it is the lowest
# such current. The grid needs only the sign of the residual, so the node
# solves end early unless the residual is near zero.
proc furrow::solve::grid_residual {fit design vdd options current} {
    variable limit
    variable settle
    variable coarse
    variable scanning
    set fine $settle
    try {
        set scanning 1
        set settle $coarse
        set residual [dict get [operating_point $fit $design $vdd $current $options] residual]
        if {abs($residual) < 0.01} {
            set settle $fine
            set residual [dict get [operating_point $fit $design $vdd $current $options] residual]
        }
    } trap {FURROW CANNOT_CARRY} {message} {
        set residual ""
        if {$limit eq "" || $current < [lindex $limit 0]} {
            set limit [list $current [string map {"furrow: " ""} $message]]
        }
    } finally {
        set settle $fine
        set scanning 0
    }
    return $residual
}

# The operating point at the root inside a bracket
proc furrow::solve::refine {fit design vdd options low high r_low} {
    variable newton_steps
    set x [expr {(log($low) + log($high)) / 2.0}]
    set a [expr {log($low)}]
    set b [expr {log($high)}]
    for {set step 0} {$step < $newton_steps} {incr step} {
        set op [operating_point $fit $design $vdd [expr {exp($x)}] $options]
        set r [dict get $op residual]
        if {abs($r) < 1e-10} {
            break
        }
        if {($r > 0.0) == ($r_low > 0.0)} {
            set a $x
        } else {
            set b $x
        }
        set slope [dict get $op slope]
        set next [expr {$slope != 0.0 ? $x - $r / $slope : ($a + $b) / 2.0}]
        if {$next <= $a || $next >= $b} {
            set next [expr {($a + $b) / 2.0}]
        }
        if {abs($next - $x) < 1e-12} {
            break
        }
        set x $next
    }
    return $op
}

# ONE SUPPLY POINT
# search is the order of roots
proc furrow::solve::point {fit design vdd options {search full}} {
    variable floor
    set found [roots $fit $design $vdd $options $search]
    set rejected [list [dict create i_out 0.0 reason "zero root of eq. (11)"]]
    set kept ""
    foreach root [lsort -real -decreasing -index 0 $found] {
        lassign $root current stability found_op
        if {$current < $floor} {
            lappend rejected [dict create i_out $current reason "below 1 pA"]
        } elseif {$kept eq "" && $stability eq "stable"} {
            set kept $current
            set op $found_op
        } elseif {$stability eq "stable"} {
            lappend rejected [dict create i_out $current reason "stable, below the kept root"]
        } else {
            lappend rejected [dict create i_out $current reason unstable]
        }
    }
    if {$kept eq ""} {
        variable limit
        set reason [expr {$limit eq "" ? "" : " ([lindex $limit 1])"}]
        error [format "furrow: no nonzero root at V_DD = %g V: the loop has only the zero root between 1 pA and 10 uA%s" $vdd $reason]
    }
    set op [dict merge $op [dict create root nonzero rejected $rejected]]
    if {$search eq "top"} {
        dict set op search top
    }
    return $op
}

# The stable root next to a guess, for sweeps that move in small steps: Newton
# steps in ln I_OUT from the guess, held to a factor e^0.5 either side of it.
# Falls back to the full search where they find no falling crossing there.
proc furrow::solve::point_near {fit design vdd options guess} {
    set found [near $fit $design $vdd $options $guess 1e-10]
    if {$found eq ""} {
        return [dict merge [point $fit $design $vdd $options] [dict create search full]]
    }
    return [dict merge [lindex $found 0] [dict create root nonzero rejected \
        [list [dict create i_out 0.0 reason "zero root of eq. (11)"]] search near]]
}

# The current alone of the same root. A residual below 1e-6 leaves the last
# Newton step within about 1e-12 of the root, so that step is taken without
# another operating point.
proc furrow::solve::current_near {fit design vdd options guess} {
    set found [near $fit $design $vdd $options $guess 1e-6]
    if {$found eq ""} {
        return [dict get [point $fit $design $vdd $options] i_out]
    }
    lassign $found op x
    return [expr {exp($x - [dict get $op residual] / [dict get $op slope])}]
}

# Newton steps from a guess until the residual is below small at a falling
# crossing: {op x} there, or "" where there is none within e^0.5 of the guess
proc furrow::solve::near {fit design vdd options guess small} {
    set centre [expr {log($guess)}]
    set low [expr {$centre - 0.5}]
    set high [expr {$centre + 0.5}]
    set x $centre
    for {set step 0} {$step < 20} {incr step} {
        try {
            set op [operating_point $fit $design $vdd [expr {exp($x)}] $options]
        } trap {FURROW CANNOT_CARRY} {} {
            return ""
        }
        set r [dict get $op residual]
        set slope [dict get $op slope]
        if {$slope >= 0.0} {
            return ""
        }
        if {abs($r) < $small} {
            return [list $op $x]
        }
        if {$r > 0.0} {
            set low $x
        } else {
            set high $x
        }
        set next [expr {$x - $r / $slope}]
        if {$next <= $low || $next >= $high} {
            set next [expr {($low + $high) / 2.0}]
        }
        if {abs($next - $x) < 1e-12} {
            return ""
        }
        set x $next
    }
    return ""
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
# S is eq. (18) by a central difference of 5 mV on the solved loop. With near
# the first point is searched in full, and every point after it starts from
# the one before, carried along by the last S, and lists only the zero root
# as rejected. With top the first point is searched from the top down. With
# full every point is searched in full.
proc furrow::solve::sweep {fit design from to step options {search near}} {
    set count [expr {int(round(($to - $from) / $step)) + 1}]
    if {$count < 1 || $count > 1000} {
        error "furrow: the supply range $from:$to:$step gives $count points"
    }
    set points {}
    set guess ""
    set s 0.0
    for {set i 0} {$i < $count} {incr i} {
        set vdd [expr {$from + $i * $step}]
        if {$search ne "full" && $guess ne ""} {
            set op [point_near $fit $design $vdd $options [expr {$guess * exp($s * $step / $vdd)}]]
        } else {
            set op [point $fit $design $vdd $options [expr {$search eq "top" ? "top" : "full"}]]
        }
        set guess [dict get $op i_out]
        set up [current_near $fit $design [expr {$vdd + 0.005}] $options [expr {$guess * exp($s * 0.005 / $vdd)}]]
        set down [current_near $fit $design [expr {$vdd - 0.005}] $options [expr {$guess * exp(-$s * 0.005 / $vdd)}]]
        set s [expr {$vdd / $guess * ($up - $down) / 0.01}]
        dict set op vdd [format %.4g $vdd]
        dict set op s $s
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
    dict set options devices [core_devices $fit $design]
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
