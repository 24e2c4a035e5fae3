namespace eval furrow::outputs {
    variable source_pin 0.5     ;# V above vss at isrc0 and isrc1, as in benches/wmf_ref/dc.sp
    variable sink_pin 0.5       ;# V below vdd at isnk0 and isnk1
    variable pins {isrc0 PS0 isrc1 PS1 isnk0 NS0 isnk1 NS1}
    variable tolerance 1e-12    ;# V, width of the bracket that ends a root
    variable settled 1e-11      ;# V, largest move of any node that ends a relaxation
    variable steps 200
    variable passes 200
    variable state {}
}

# A design has outputs where it names the bank's groups, both cascodes and the cascode bias
proc furrow::outputs::present {design} {
    foreach key {cascode_n cascode_p bias sink_unit} {
        if {![dict exists $design $key]} {
            return 0
        }
    }
    foreach group {P1 P2 PS0 PS1 PF} {
        if {![dict exists $design pmos_groups $group]} {
            return 0
        }
    }
    foreach group {ND NS0 NS1} {
        if {![dict exists $design sink_groups $group]} {
            return 0
        }
    }
    foreach device {pvc nb1 nb2 npc pb} {
        if {![dict exists $design bias $device]} {
            return 0
        }
    }
    return 1
}

# ROOTS
# Root of an increasing function between low and high by the Illinois form of
# regula falsi. f is a command prefix that takes x, and every f here is a log
# ratio of two currents, so a value below 1e-12 is a root.
proc furrow::outputs::root {f low high {f_low ""} {f_high ""}} {
    variable tolerance
    variable steps
    if {$f_low eq ""} {
        set f_low [{*}$f $low]
    }
    if {$f_high eq ""} {
        set f_high [{*}$f $high]
    }
    if {$f_low > 0.0 || $f_high < 0.0} {
        return -code error -errorcode {FURROW CANNOT_CARRY} \
            [format "furrow: no balance of %s between %.4g and %.4g V" [lindex $f 0] $low $high]
    }
    set side 0
    for {set step 0} {$step < $steps && $high - $low > $tolerance} {incr step} {
        set x [expr {$f_high > $f_low ? ($low * $f_high - $high * $f_low) / ($f_high - $f_low) : ($low + $high) / 2.0}]
        if {$x <= $low || $x >= $high} {
            set x [expr {($low + $high) / 2.0}]
        }
        set value [{*}$f $x]
        if {abs($value) < 1e-12} {
            return $x
        }
        if {$value < 0.0} {
            set low $x
            set f_low $value
            if {$side < 0} {
                set f_high [expr {$f_high / 2.0}]
            }
            set side -1
        } else {
            set high $x
            set f_high $value
            if {$side > 0} {
                set f_low [expr {$f_low / 2.0}]
            }
            set side 1
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# A root within 10 mV of a guess, or anywhere between low and high
proc furrow::outputs::near_root {f guess low high} {
    set found [guess_root $f $guess $low $high]
    if {$found ne ""} {
        return $found
    }
    return [root $f $low $high]
}

# A root within 10 mV of a guess and between low and high, or "" where the
# guess is empty or f does not change sign within the 10 mV
proc furrow::outputs::guess_root {f guess low high} {
    if {$guess eq ""} {
        return ""
    }
    set a [expr {max($low, $guess - 0.01)}]
    set b [expr {min($high, $guess + 0.01)}]
    if {$a >= $b} {
        return ""
    }
    set f_a [{*}$f $a]
    if {$f_a > 0.0} {
        return ""
    }
    set f_b [{*}$f $b]
    if {$f_b < 0.0} {
        return ""
    }
    return [root $f $a $b $f_a $f_b]
}

# DEVICES
# A stack of two units is solved at its middle node: the source-side unit at
# (V_GS, V_M, V_SB) and the drain-side unit at (V_GS - V_M, V_DS - V_M,
# V_SB + V_M) carry one current. Taken as one unit of twice the length, the
# stack's d ln I_D / d V_DS near V_DS = 0.23 V was 0.41 per V against
# ngspice's 0.34 (pfet_01v8_lvt W 3 L 20, V_SG 0.63 V, tt), and solved at its
# middle node 0.31 per V. Longer stacks keep the single-device form.
proc furrow::outputs::current {fit entry units vgs vds vsb} {
    if {[dict exists $entry series] && [dict get $entry series] == 2 && $vds > 0.0} {
        return [expr {$units * [stack_current $fit [dict remove $entry series] $vgs $vds $vsb]}]
    }
    return [expr {$units * [furrow::solve::device_current $fit $entry $vgs $vds $vsb]}]
}

proc furrow::outputs::stack_current {fit unit vgs vds vsb} {
    set f [list furrow::outputs::stack_balance $fit $unit $vgs $vds $vsb]
    set v_m [root $f 0.0 $vds]
    return [furrow::solve::device_current $fit $unit $vgs $v_m $vsb]
}

# ln of the source-side unit's current over the drain-side unit's, which rises with V_M
proc furrow::outputs::stack_balance {fit unit vgs vds vsb v_m} {
    set bottom [furrow::solve::device_current $fit $unit $vgs $v_m $vsb]
    set top [furrow::solve::device_current $fit $unit [expr {$vgs - $v_m}] [expr {$vds - $v_m}] [expr {$vsb + $v_m}]]
    return [log_ratio $bottom $top]
}

proc furrow::outputs::log_ratio {a b} {
    return [expr {log(max($a, 1e-30)) - log(max($b, 1e-30))}]
}

# V_GS at which units carry a current at a fixed V_DS, or as a diode where
# vds is empty. Held between 0 and high, so that a balance around it stays
# continuous.
proc furrow::outputs::gate {fit entry units target vds vsb high {guess ""}} {
    set f [list furrow::outputs::gate_balance $fit $entry $units $target $vds $vsb]
    set found [guess_root $f $guess 0.0 $high]
    if {$found ne ""} {
        return $found
    }
    set f_high [{*}$f $high]
    if {$f_high < 0.0} {
        return $high
    }
    set f_low [{*}$f 0.0]
    if {$f_low > 0.0} {
        return 0.0
    }
    return [root $f 0.0 $high $f_low $f_high]
}

proc furrow::outputs::gate_balance {fit entry units target vds vsb vgs} {
    set drain [expr {$vds eq "" ? $vgs : $vds}]
    return [log_ratio [current $fit $entry $units $vgs $drain $vsb] $target]
}

# BRANCHES
# A pfet group, gate v_sg below vdd, under a cascode with its gate at v_pc and
# its drain at v_drain: the node between them and the current
proc furrow::outputs::pfet_branch {fit unit units v_sg cascode v_pc v_drain vdd {guess ""}} {
    set y [near_root [list furrow::outputs::pfet_balance $fit $unit $units $v_sg $cascode $v_pc $v_drain $vdd] \
        $guess $v_drain $vdd]
    return [list $y [current $fit $unit $units $v_sg [expr {$vdd - $y}] 0.0]]
}

proc furrow::outputs::pfet_balance {fit unit units v_sg cascode v_pc v_drain vdd y} {
    set group [current $fit $unit $units $v_sg [expr {$vdd - $y}] 0.0]
    set top [current $fit $cascode 1 [expr {$y - $v_pc}] [expr {$y - $v_drain}] [expr {$vdd - $y}]]
    return [log_ratio $top $group]
}

# An nfet group, gate at v_g and source at v_source, under a cascode with its
# gate at v_vc and its drain at v_drain
proc furrow::outputs::nfet_branch {fit unit units v_g v_source vsb cascode v_vc v_drain {guess ""}} {
    set x [near_root [list furrow::outputs::nfet_balance $fit $unit $units $v_g $v_source $vsb $cascode $v_vc $v_drain] \
        $guess $v_source $v_drain]
    return [list $x [current $fit $unit $units [expr {$v_g - $v_source}] [expr {$x - $v_source}] $vsb]]
}

proc furrow::outputs::nfet_balance {fit unit units v_g v_source vsb cascode v_vc v_drain x} {
    set group [current $fit $unit $units [expr {$v_g - $v_source}] [expr {$x - $v_source}] $vsb]
    set top [current $fit $cascode 1 [expr {$v_vc - $x}] [expr {$v_drain - $x}] $x]
    return [log_ratio $group $top]
}

# A cascode alone carrying a given current, as a function of its source
proc furrow::outputs::pfet_cascode {fit cascode target v_pc v_drain vdd y} {
    return [log_ratio [current $fit $cascode 1 [expr {$y - $v_pc}] [expr {$y - $v_drain}] [expr {$vdd - $y}]] $target]
}

proc furrow::outputs::nfet_cascode {fit cascode target v_vc v_drain x} {
    return [log_ratio $target [current $fit $cascode 1 [expr {$v_vc - $x}] [expr {$v_drain - $x}] $x]]
}

# NPC, a copy of NB1, into the diode PB, as a function of pc
proc furrow::outputs::pc_balance {fit bias vdd v_nb1 v_pc} {
    set sink [current $fit [dict get $bias npc] 1 $v_nb1 $v_pc 0.0]
    set diode [current $fit [dict get $bias pb] 1 [expr {$vdd - $v_pc}] [expr {$vdd - $v_pc}] 0.0]
    return [log_ratio $sink $diode]
}

# LOOP
# The core loop of a design with outputs, every device at its own voltages:
# P1 over P1C into pg, P2 over P2C into M1, M2 under M2C, and the bias (PVC
# into NB2 over NB1 for vc, NPC into PB for pc). pc sets P1's V_SD, and pg the
# bias, so the nodes are relaxed in turn, from the last point solved, until
# none moves by more than settled. Each moves the others only through a
# device's V_DS, so a pass gains about two decades.
proc furrow::outputs::loop {fit design vdd i_out options} {
    variable state
    variable settled
    variable passes
    set p_unit [dict get $design pmos_unit]
    set cascode_p [dict get $design cascode_p]
    set p1_units [dict get $design pmos_groups P1]
    set p2_units [dict get $design pmos_groups P2]
    set m1 [expr {[dict exists $design m1_unit] ? [dict get $design m1_unit] : [dict get $design nmos_unit]}]
    set bias [dict get $design bias]
    set names {y1 y2 v_sg v_pc v_vc v_nb1 v_ng v_x}
    if {[dict size $state] == 0} {
        set state [dict create vdd $vdd y1 [expr {0.8 * $vdd}] y2 [expr {0.8 * $vdd}] v_sg [expr {0.5 * $vdd}] \
            v_pc [expr {0.4 * $vdd}] v_vc [expr {0.5 * $vdd}] v_nb1 [expr {0.25 * $vdd}] v_ng [expr {0.4 * $vdd}] v_x ""]
    }
    foreach name $names {
        set $name [dict get $state $name]
    }
    # Nodes that hang from vdd follow it
    set shift [expr {$vdd - [dict get $state vdd]}]
    foreach name {y1 y2 v_pc} {
        set $name [expr {[set $name] + $shift}]
    }

    for {set pass 0} {1} {incr pass} {
        set before [lmap name $names {set $name}]
        set v_sg [gate $fit $p_unit $p1_units $i_out [expr {$vdd - $y1}] 0.0 $vdd $v_sg]
        set v_pg [expr {$vdd - $v_sg}]

        # Cascode bias
        set i_bias [current $fit [dict get $bias pvc] 1 $v_sg [expr {$vdd - $v_vc}] 0.0]
        set v_nb1 [gate $fit [dict get $bias nb1] 1 $i_bias "" 0.0 $vdd $v_nb1]
        set v_vc [expr {$v_nb1 + [gate $fit [dict get $bias nb2] 1 $i_bias "" $v_nb1 $vdd [expr {$v_vc - $v_nb1}]]}]
        set v_pc [near_root [list furrow::outputs::pc_balance $fit $bias $vdd $v_nb1] $v_pc 0.0 $vdd]

        # P1C into pg, P2 over P2C into M1
        set y1 [near_root [list furrow::outputs::pfet_cascode $fit $cascode_p $i_out $v_pc $v_pg $vdd] $y1 $v_pg $vdd]
        set i_ref [current $fit $p_unit $p2_units $v_sg [expr {$vdd - $y2}] 0.0]
        set v_ng [gate $fit $m1 1 $i_ref "" 0.0 $vdd $v_ng]
        set y2 [near_root [list furrow::outputs::pfet_cascode $fit $cascode_p $i_ref $v_pc $v_ng $vdd] $y2 $v_ng $vdd]

        set moved 0.0
        foreach old $before name $names {
            if {$old ne "" && $name ne "v_x"} {
                set moved [expr {max($moved, abs([set $name] - $old))}]
            }
        }
        if {$moved < $settled} {
            break
        }
        if {$pass >= $passes} {
            error "furrow: the loop with outputs of [dict get $design cell] does not settle at V_DD = $vdd V"
        }
    }
    set i_ref [current $fit $p_unit $p2_units $v_sg [expr {$vdd - $y2}] 0.0]

    # M2 under M2C
    set v_s [expr {$i_out * [dict get $options resistance]}]
    if {$v_s >= $v_pg} {
        return -code error -errorcode {FURROW CANNOT_CARRY} \
            "furrow: at [format %.3g $i_out] A the resistor drop leaves M2 no drain voltage"
    }
    set vsb [expr {[dict get $options bulk] eq "source" ? 0.0 : $v_s}]
    lassign [nfet_branch $fit [dict get $design nmos_unit] [dict get $design m] $v_ng $v_s $vsb \
        [dict get $design cascode_n] $v_vc $v_pg $v_x] v_x i_m2
    set state [dict create vdd $vdd]
    foreach name $names {
        dict set state $name [set $name]
    }
    return [dict create i_out $i_out i_ref $i_ref i_m2 $i_m2 i_bias $i_bias v_pg $v_pg v_ng $v_ng v_s $v_s \
        v_x $v_x v_pc $v_pc v_vc $v_vc v_nb1 $v_nb1 y1 $y1 y2 $y2 residual [log_ratio $i_m2 $i_out]]
}

# The stable root of the loop next to a guess: the residual falls through zero
proc furrow::outputs::loop_root {fit design vdd options guess} {
    foreach spread {0.001 0.01 0.05 0.2 1.0} {
        set low [expr {log($guess) - $spread}]
        set high [expr {log($guess) + $spread}]
        try {
            set r_low [dict get [loop $fit $design $vdd [expr {exp($low)}] $options] residual]
            set r_high [dict get [loop $fit $design $vdd [expr {exp($high)}] $options] residual]
        } trap {FURROW CANNOT_CARRY} {} {
            continue
        }
        if {$r_low > 0.0 && $r_high < 0.0} {
            set x [root [list furrow::outputs::falling $fit $design $vdd $options] $low $high]
            return [loop $fit $design $vdd [expr {exp($x)}] $options]
        }
    }
    error [format "furrow: the loop with outputs has no stable root within a factor e of %.4g A at V_DD = %g V" $guess $vdd]
}

proc furrow::outputs::falling {fit design vdd options x} {
    return [expr {-[dict get [loop $fit $design $vdd [expr {exp($x)}] $options] residual]}]
}

# OUTPUTS
# Every output at one supply from the solved loop: the source copies into
# their pins, and the sink chain, where PF over PFC feeds the diode ND under
# NDC and nd drives the sink copies under their cascodes. The feed and the
# diode are relaxed in turn as the loop is.
proc furrow::outputs::currents {fit design vdd op} {
    variable source_pin
    variable sink_pin
    variable pins
    variable settled
    variable passes
    set p_unit [dict get $design pmos_unit]
    set sink_unit [dict get $design sink_unit]
    set cascode_p [dict get $design cascode_p]
    set cascode_n [dict get $design cascode_n]
    set v_sg [expr {$vdd - [dict get $op v_pg]}]
    set v_pc [dict get $op v_pc]
    set v_vc [dict get $op v_vc]
    set y_f [dict get $op y1]
    set v_nd [dict get $op v_ng]
    set x_d [expr {$v_nd / 2.0}]
    for {set pass 0} {1} {incr pass} {
        set before [list $y_f $v_nd $x_d]
        lassign [pfet_branch $fit $p_unit [dict get $design pmos_groups PF] $v_sg $cascode_p $v_pc $v_nd $vdd $y_f] \
            y_f i_feed
        set v_nd [gate $fit $sink_unit [dict get $design sink_groups ND] $i_feed $x_d 0.0 $vdd $v_nd]
        set x_d [near_root [list furrow::outputs::nfet_cascode $fit $cascode_n $i_feed $v_vc $v_nd] $x_d 0.0 $v_nd]
        set moved 0.0
        foreach old $before new [list $y_f $v_nd $x_d] {
            set moved [expr {max($moved, abs($new - $old))}]
        }
        if {$moved < $settled} {
            break
        }
        if {$pass >= $passes} {
            error "furrow: the sink chain of [dict get $design cell] does not settle at V_DD = $vdd V"
        }
    }

    set result [dict create v_nd $v_nd i_feed $i_feed]
    foreach {pin group} $pins {
        if {[string match isrc* $pin]} {
            lassign [pfet_branch $fit $p_unit [dict get $design pmos_groups $group] $v_sg $cascode_p $v_pc \
                $source_pin $vdd $y_f] node current
        } else {
            lassign [nfet_branch $fit $sink_unit [dict get $design sink_groups $group] $v_nd 0.0 0.0 \
                $cascode_n $v_vc [expr {$vdd - $sink_pin}] $x_d] node current
        }
        dict set result $pin $current
    }
    return $result
}

# SUPPLY SWEEP
# The loop with outputs at each supply, started at the first from guess (the
# core solver's root there, which it finds where guess is empty), and every
# output's current and S by the same 5 mV central difference as
# furrow::solve::sweep
proc furrow::outputs::sweep {fit design from to step options {guess ""}} {
    variable pins
    variable state
    if {![present $design]} {
        error "furrow: [dict get $design cell] has no outputs to solve"
    }
    set state {}
    set count [expr {int(round(($to - $from) / $step)) + 1}]
    if {$count < 1 || $count > 1000} {
        error "furrow: the supply range $from:$to:$step gives $count points"
    }
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        set vdd [expr {$from + $i * $step}]
        if {$guess eq ""} {
            set guess [dict get [furrow::solve::point $fit $design $vdd $options] i_out]
        }
        set op [loop_root $fit $design $vdd $options $guess]
        set guess [dict get $op i_out]
        set here [currents $fit $design $vdd $op]
        set up [currents $fit $design [expr {$vdd + 0.005}] [loop_root $fit $design [expr {$vdd + 0.005}] $options $guess]]
        set down [currents $fit $design [expr {$vdd - 0.005}] [loop_root $fit $design [expr {$vdd - 0.005}] $options $guess]]
        set point [dict create vdd [format %.4g $vdd] core $op v_nd [dict get $here v_nd]]
        foreach {pin group} $pins {
            set current [dict get $here $pin]
            dict set point outputs $pin [dict create i_out $current \
                s [expr {$vdd / $current * ([dict get $up $pin] - [dict get $down $pin]) / 0.01}]]
        }
        lappend points $point
    }
    return $points
}

# Least and greatest current and greatest S of every output over a sweep
proc furrow::outputs::summary {points} {
    variable pins
    set result [dict create]
    foreach {pin group} $pins {
        set currents [lmap point $points {dict get $point outputs $pin i_out}]
        set sensitivities [lmap point $points {dict get $point outputs $pin s}]
        dict set result $pin [dict create i_low [tcl::mathfunc::min {*}$currents] \
            i_high [tcl::mathfunc::max {*}$currents] s_max [tcl::mathfunc::max {*}$sensitivities]]
    }
    return $result
}
