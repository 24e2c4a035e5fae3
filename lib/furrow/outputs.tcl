namespace eval furrow::outputs {
    variable source_pin 0.5     ;# V above vss at isrc0 and isrc1, as in benches/wmf_ref/dc.sp
    variable sink_pin 0.5       ;# V below vdd at isnk0 and isnk1
    variable pins {isrc0 PS0 isrc1 PS1 isnk0 NS0 isnk1 NS1}
    variable tolerance 1e-12    ;# V, width of the bracket that ends a root
    variable steps 200
    variable balanced 1e-12     ;# largest ln ratio of two branch currents that ends a system's Newton steps
    variable iterations 50
    variable largest_step 0.1   ;# V or ln A, a Newton step is scaled down to this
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

# SYSTEMS
# A loop or a branch is a set of equations in named unknowns, solved together
# by Newton steps with the devices' own slopes. An equation is
# {constant linear terms}: linear is a list of unknown and coefficient, and
# each term is {sign device units vgs vds vsb}. A voltage is
# {constant linear exponential}, where exponential is a list of unknown and
# scale, each adding scale e^unknown (M2's source at I_OUT R). An equation's
# value is its constant plus its linear part plus sign ln(units I_D) of each
# term, so every value is a log ratio of two currents.
proc furrow::outputs::voltage {constant args} {
    set linear {}
    set exponential {}
    foreach {name coefficient} $args {
        if {[string match exp:* $name]} {
            lappend exponential [string range $name 4 end] $coefficient
        } else {
            lappend linear $name $coefficient
        }
    }
    return [list $constant $linear $exponential]
}

# A group of units carrying the current e^carried. A stack of two gets the
# unknown middle node name_m and the balance of its two units.
proc furrow::outputs::group {name device entry units vgs vds vsb carried} {
    set log_units [expr {log($units)}]
    if {[dict exists $entry series] && [dict get $entry series] == 2} {
        set middle ${name}_m
        lassign $vgs g0 g_linear g_exp
        lassign $vds d0 d_linear d_exp
        lassign $vsb s0 s_linear s_exp
        set bottom [list $vgs [list 0.0 [list $middle 1.0] {}] $vsb]
        set top [list [list $g0 [concat $g_linear [list $middle -1.0]] $g_exp] \
            [list $d0 [concat $d_linear [list $middle -1.0]] $d_exp] [list $s0 [concat $s_linear [list $middle 1.0]] $s_exp]]
        return [list [list $middle] [list \
            [list 0.0 [list $carried -1.0] [list [list 1.0 $device $log_units {*}$bottom]]] \
            [list 0.0 {} [list [list 1.0 $device 0.0 {*}$bottom] [list -1.0 $device 0.0 {*}$top]]]]]
    }
    return [list {} [list [list 0.0 [list $carried -1.0] [list [list 1.0 $device $log_units $vgs $vds $vsb]]]]]
}

# Equations with unknowns by name turned into indices
proc furrow::outputs::compile {names equations} {
    set index [dict create]
    foreach name $names {
        dict set index $name [dict size $index]
    }
    set compiled {}
    foreach equation $equations {
        lassign $equation constant linear terms
        set linear [lmap {name coefficient} $linear {list [dict get $index $name] $coefficient}]
        set terms [lmap term $terms {
            lassign $term sign device log_units vgs vds vsb
            list $sign $device $log_units [lmap form [list $vgs $vds $vsb] {
                lassign $form form_constant form_linear form_exp
                list $form_constant [concat {*}[lmap {name c} $form_linear {list [dict get $index $name] $c}]] \
                    [concat {*}[lmap {name c} $form_exp {list [dict get $index $name] $c}]]
            }]
        }]
        lappend compiled [list $constant [concat {*}$linear] $terms]
    }
    return $compiled
}

# Values and Jacobian of compiled equations at the unknowns u
proc furrow::outputs::evaluate {compiled u} {
    set count [llength $u]
    set values {}
    set rows {}
    foreach equation $compiled {
        lassign $equation value linear terms
        set row [lrepeat $count 0.0]
        foreach {i coefficient} $linear {
            set value [expr {$value + $coefficient * [lindex $u $i]}]
            lset row $i [expr {[lindex $row $i] + $coefficient}]
        }
        foreach term $terms {
            lassign $term sign device log_units forms
            set volts {}
            foreach form $forms {
                lassign $form v form_linear form_exp
                foreach {i c} $form_linear {
                    set v [expr {$v + $c * [lindex $u $i]}]
                }
                foreach {i c} $form_exp {
                    set v [expr {$v + $c * exp([lindex $u $i])}]
                }
                lappend volts $v
            }
            lassign [furrow::solve::current $device {*}$volts] current d_vgs d_vds d_vsb
            set value [expr {$value + $sign * (log(max($current, 1e-300)) + $log_units)}]
            foreach form $forms slope [list $d_vgs $d_vds $d_vsb] {
                lassign $form v form_linear form_exp
                foreach {i c} $form_linear {
                    lset row $i [expr {[lindex $row $i] + $sign * $slope * $c}]
                }
                foreach {i c} $form_exp {
                    lset row $i [expr {[lindex $row $i] + $sign * $slope * $c * exp([lindex $u $i])}]
                }
            }
        }
        lappend values $value
        lappend rows $row
    }
    return [list $values $rows]
}

# Newton steps on compiled equations from u until every value is below
# balanced. Returns {u values} at the last evaluation, or fails with what.
proc furrow::outputs::settle {compiled u what} {
    variable balanced
    variable iterations
    variable largest_step
    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        lassign [evaluate $compiled $u] values rows
        set worst [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
        if {$worst < $balanced} {
            return [list $u $values]
        }
        if {[catch {furrow::lm::solve $rows [lmap value $values {expr {-$value}}]} step]} {
            break
        }
        set biggest [tcl::mathfunc::max {*}[lmap value $step {expr {abs($value)}}]]
        set scale [expr {$biggest > $largest_step ? $largest_step / $biggest : 1.0}]
        set u [lmap value $u change $step {expr {$value + $scale * $change}}]
        # Values that stall just above balanced are rounding
        if {$biggest < 1e-15 && $worst < 1e3 * $balanced} {
            return [list $u $values]
        }
    }
    return -code error -errorcode {FURROW NO_SETTLE} "furrow: $what does not settle"
}

# Solves equations from the last solution of the same name, carried to this
# supply, else from start, a command prefix that gives a first guess as a
# dict of unknowns. Unknowns named in follow hang from vdd.
proc furrow::outputs::solve_system {key names equations vdd follow start} {
    variable state
    set compiled [compile $names $equations]
    if {[dict exists $state $key] && [lindex [dict get $state $key] 2] eq $names} {
        lassign [dict get $state $key] last_vdd last
        set shift [expr {$vdd - $last_vdd}]
        set u [lmap name $names value $last {expr {$name in $follow ? $value + $shift : $value}}]
        if {![catch {settle $compiled $u $key} result]} {
            dict set state $key [list $vdd [lindex $result 0] $names]
            return $result
        }
    }
    set first [{*}$start]
    set u [lmap name $names {dict get $first $name}]
    set result [settle $compiled $u "the $key of the outputs at V_DD = $vdd V"]
    dict set state $key [list $vdd [lindex $result 0] $names]
    return $result
}

# FIRST GUESSES
# One pass of single solves, each with the nodes found before it
proc furrow::outputs::node {f low high guess} {
    return [lindex [furrow::solve::newton $f $low $high $guess] 0]
}

# ln I_D of units of a device against a target, as the node v moves each of
# V_GS, V_DS and V_SB from its base by its sign. direction -1 turns a current
# that falls with v into a rising value.
proc furrow::outputs::branch_balance {device units target vgs vds vsb signs direction v} {
    lassign $signs to_gs to_ds to_sb
    lassign [furrow::solve::current $device [expr {$vgs + $to_gs * $v}] [expr {$vds + $to_ds * $v}] \
        [expr {$vsb + $to_sb * $v}]] current d_vgs d_vds d_vsb
    return [list [expr {$direction * (log(max($units * $current, 1e-300)) - $target)}] \
        [expr {$direction * ($to_gs * $d_vgs + $to_ds * $d_vds + $to_sb * $d_vsb)}]]
}

# NPC, a copy of NB1, against the diode PB, rising with pc
proc furrow::outputs::pc_balance {npc pb vdd v_nb1 v_pc} {
    lassign [furrow::solve::current $npc $v_nb1 $v_pc 0.0] sink s_vgs s_vds
    lassign [furrow::solve::current $pb [expr {$vdd - $v_pc}] [expr {$vdd - $v_pc}] 0.0] diode d_vgs d_vds
    return [list [log_ratio $sink $diode] [expr {$s_vds + $d_vgs + $d_vds}]]
}

# The middle node of a stack of two units
proc furrow::outputs::stack_node {device vgs vds vsb} {
    if {$vds <= 0.0} {
        return 0.0
    }
    return [node [list furrow::outputs::middle_balance $device $vgs $vds $vsb] 0.0 $vds [expr {min(0.05, $vds / 2.0)}]]
}

proc furrow::outputs::middle_balance {device vgs vds vsb v_m} {
    lassign [furrow::solve::current $device $vgs $v_m $vsb] bottom b_vgs b_vds
    lassign [furrow::solve::current $device [expr {$vgs - $v_m}] [expr {$vds - $v_m}] [expr {$vsb + $v_m}]] top t_vgs t_vds t_vsb
    return [list [log_ratio $bottom $top] [expr {$b_vds + $t_vgs + $t_vds - $t_vsb}]]
}

# DEVICES
# Every device of the loop and the outputs, prepared once; a stack of two
# is prepared as its unit
proc furrow::outputs::devices {fit design} {
    set entries [dict create p_unit [dict get $design pmos_unit] cascode_p [dict get $design cascode_p] \
        cascode_n [dict get $design cascode_n] n_unit [dict get $design nmos_unit] sink_unit [dict get $design sink_unit] \
        m1 [expr {[dict exists $design m1_unit] ? [dict get $design m1_unit] : [dict get $design nmos_unit]}]]
    foreach name {pvc nb1 nb2 npc pb} {
        dict set entries $name [dict get $design bias $name]
    }
    set devices [dict create]
    dict for {name entry} $entries {
        if {[dict exists $entry series] && [dict get $entry series] == 2} {
            set entry [dict remove $entry series]
        }
        dict set devices $name [furrow::solve::prepare $fit $entry]
    }
    return $devices
}

# LOOP
# The core loop of a design with outputs, every device at its own voltages:
# P1 over P1C into pg, P2 over P2C into M1, M2 under M2C, and the bias (PVC
# into NB2 over NB1 for vc, NPC into PB for pc). The unknowns are x = ln I_OUT,
# the node voltages, the middle node of every stack of two, and ln of the bias
# current (b), of I_REF (q) and of the pc branch (c). The nodes are voltages
# to vss, but for V_SG of P1.
proc furrow::outputs::loop_equations {devices design vdd options} {
    set r [dict get $options resistance]
    set at_source [expr {[dict get $options bulk] eq "source"}]
    set p_unit [dict get $design pmos_unit]
    set bias [dict get $design bias]
    set names {x v_sg y1 v_pc v_nb1 v_vc y2 v_ng v_x b q c}
    set equations {}
    set groups [list \
        P1 p_unit $p_unit [dict get $design pmos_groups P1] [voltage 0.0 v_sg 1.0] [voltage $vdd y1 -1.0] [voltage 0.0] x \
        P1C cascode_p [dict get $design cascode_p] 1 [voltage 0.0 y1 1.0 v_pc -1.0] [voltage [expr {-$vdd}] y1 1.0 v_sg 1.0] \
            [voltage $vdd y1 -1.0] x \
        PVC pvc [dict get $bias pvc] 1 [voltage 0.0 v_sg 1.0] [voltage $vdd v_vc -1.0] [voltage 0.0] b \
        NB1 nb1 [dict get $bias nb1] 1 [voltage 0.0 v_nb1 1.0] [voltage 0.0 v_nb1 1.0] [voltage 0.0] b \
        NB2 nb2 [dict get $bias nb2] 1 [voltage 0.0 v_vc 1.0 v_nb1 -1.0] [voltage 0.0 v_vc 1.0 v_nb1 -1.0] \
            [voltage 0.0 v_nb1 1.0] b \
        NPC npc [dict get $bias npc] 1 [voltage 0.0 v_nb1 1.0] [voltage 0.0 v_pc 1.0] [voltage 0.0] c \
        PB pb [dict get $bias pb] 1 [voltage $vdd v_pc -1.0] [voltage $vdd v_pc -1.0] [voltage 0.0] c \
        P2 p_unit $p_unit [dict get $design pmos_groups P2] [voltage 0.0 v_sg 1.0] [voltage $vdd y2 -1.0] [voltage 0.0] q \
        P2C cascode_p [dict get $design cascode_p] 1 [voltage 0.0 y2 1.0 v_pc -1.0] [voltage 0.0 y2 1.0 v_ng -1.0] \
            [voltage $vdd y2 -1.0] q \
        M1 m1 [expr {[dict exists $design m1_unit] ? [dict get $design m1_unit] : [dict get $design nmos_unit]}] 1 \
            [voltage 0.0 v_ng 1.0] [voltage 0.0 v_ng 1.0] [voltage 0.0] q \
        M2 n_unit [dict get $design nmos_unit] [dict get $design m] [voltage 0.0 v_ng 1.0 exp:x [expr {-$r}]] \
            [voltage 0.0 v_x 1.0 exp:x [expr {-$r}]] [expr {$at_source ? [voltage 0.0] : [voltage 0.0 exp:x $r]}] x \
        M2C cascode_n [dict get $design cascode_n] 1 [voltage 0.0 v_vc 1.0 v_x -1.0] [voltage $vdd v_sg -1.0 v_x -1.0] \
            [voltage 0.0 v_x 1.0] x]
    set m2_equation ""
    foreach {name device entry units vgs vds vsb carried} $groups {
        lassign [group $name [dict get $devices $device] $entry $units $vgs $vds $vsb $carried] extra group_equations
        lappend names {*}$extra
        if {$name eq "M2"} {
            set m2_equation [llength $equations]
        }
        lappend equations {*}$group_equations
    }
    return [list $names $equations $m2_equation]
}

# A first guess of the loop at I_OUT from one pass of single solves. A stack
# of two in saturation carries about half of what one unit does.
proc furrow::outputs::loop_guess {devices design vdd options i_out} {
    set p_unit [dict get $design pmos_unit]
    set p1 [dict get $design pmos_groups P1]
    set p2 [dict get $design pmos_groups P2]
    set bias [dict get $design bias]
    set x [expr {log($i_out)}]
    set p [dict get $devices p_unit]
    set diode {1 1 0}
    set v_sg [node [list furrow::outputs::branch_balance $p $p1 [expr {$x + log(2.0)}] 0.0 0.0 0.0 $diode 1] 0.0 $vdd ""]
    set v_pg [expr {$vdd - $v_sg}]
    set log_bias [expr {log($i_out / $p1 * [dict get $bias pvc w] / [dict get $p_unit w])}]
    set v_nb1 [node [list furrow::outputs::branch_balance [dict get $devices nb1] 1 $log_bias 0.0 0.0 0.0 $diode 1] 0.0 $vdd ""]
    set v_nb2 [node [list furrow::outputs::branch_balance [dict get $devices nb2] 1 $log_bias 0.0 0.0 $v_nb1 $diode 1] \
        0.0 $vdd ""]
    set v_vc [expr {$v_nb1 + $v_nb2}]
    set v_pc [node [list furrow::outputs::pc_balance [dict get $devices npc] [dict get $devices pb] $vdd $v_nb1] 0.0 $vdd ""]
    set cascode {1 1 -1}
    set y1 [node [list furrow::outputs::branch_balance [dict get $devices cascode_p] 1 $x [expr {-$v_pc}] [expr {-$v_pg}] \
        $vdd $cascode 1] $v_pg $vdd ""]
    set log_ref [expr {$x + log(double($p2) / $p1)}]
    set v_ng [node [list furrow::outputs::branch_balance [dict get $devices m1] 1 $log_ref 0.0 0.0 0.0 $diode 1] 0.0 $vdd ""]
    set y2 [node [list furrow::outputs::branch_balance [dict get $devices cascode_p] 1 $log_ref [expr {-$v_pc}] \
        [expr {-$v_ng}] $vdd $cascode 1] $v_ng $vdd ""]
    set v_s [expr {$i_out * [dict get $options resistance]}]
    set v_x [node [list furrow::outputs::branch_balance [dict get $devices cascode_n] 1 $x $v_vc $v_pg 0.0 {-1 -1 1} -1] \
        $v_s $v_pg ""]
    set pb [dict get $devices pb]
    return [dict create x $x v_sg $v_sg y1 $y1 v_pc $v_pc v_nb1 $v_nb1 v_vc $v_vc y2 $y2 v_ng $v_ng v_x $v_x \
        b $log_bias q $log_ref c [expr {log(max([lindex [furrow::solve::current $pb [expr {$vdd - $v_pc}] \
            [expr {$vdd - $v_pc}] 0.0] 0], 1e-300))}] \
        P1_m [stack_node $p $v_sg [expr {$vdd - $y1}] 0.0] P2_m [stack_node $p $v_sg [expr {$vdd - $y2}] 0.0] \
        PVC_m [stack_node [dict get $devices pvc] $v_sg [expr {$vdd - $v_vc}] 0.0]]
}

# The stable root of the loop next to a guess of I_OUT, with every node
proc furrow::outputs::loop_root {fit design vdd options guess {devices ""}} {
    variable state
    if {$devices eq ""} {
        set devices [devices $fit $design]
    }
    lassign [loop_equations $devices $design $vdd $options] names equations m2_equation
    if {[dict exists $state loop]} {
        # Start from the last loop at this guess
        dict set state loop [lreplace [dict get $state loop] 1 1 [lreplace [lindex [dict get $state loop] 1] 0 0 [expr {log($guess)}]]]
    }
    lassign [solve_system loop $names $equations $vdd {y1 y2 v_pc} \
        [list furrow::outputs::loop_guess $devices $design $vdd $options $guess]] u values
    foreach name $names value $u {
        set $name $value
    }
    set i_out [expr {exp($x)}]
    set residual [lindex $values $m2_equation]
    return [dict create i_out $i_out i_ref [expr {exp($q)}] i_m2 [expr {$i_out * exp($residual)}] i_bias [expr {exp($b)}] \
        v_pg [expr {$vdd - $v_sg}] v_ng $v_ng v_s [expr {$i_out * [dict get $options resistance]}] v_x $v_x v_pc $v_pc \
        v_vc $v_vc v_nb1 $v_nb1 y1 $y1 y2 $y2 residual $residual]
}

# OUTPUTS
# Every output at one supply from the solved loop: the source copies into
# their pins, and the sink chain, where PF over PFC feeds the diode ND under
# NDC and nd drives the sink copies under their cascodes. The chain is one
# system (unknowns y_f, nd, x_d and f = ln I_feed), and each output one more
# (its cascode's source and ln of its current).
proc furrow::outputs::currents {fit design vdd op {devices ""}} {
    variable source_pin
    variable sink_pin
    variable pins
    if {$devices eq ""} {
        set devices [devices $fit $design]
    }
    set p_unit [dict get $design pmos_unit]
    set sink_unit [dict get $design sink_unit]
    set cascode_p [dict get $design cascode_p]
    set cascode_n [dict get $design cascode_n]
    set v_sg [expr {$vdd - [dict get $op v_pg]}]
    set v_pc [dict get $op v_pc]
    set v_vc [dict get $op v_vc]
    set i_out [dict get $op i_out]
    set p1 [dict get $design pmos_groups P1]

    # Sink chain
    set names {y_f v_nd x_d f}
    set equations {}
    foreach {name device entry units vgs vds vsb} [list \
            PF p_unit $p_unit [dict get $design pmos_groups PF] [voltage $v_sg] [voltage $vdd y_f -1.0] [voltage 0.0] \
            PFC cascode_p $cascode_p 1 [voltage [expr {-$v_pc}] y_f 1.0] [voltage 0.0 y_f 1.0 v_nd -1.0] [voltage $vdd y_f -1.0] \
            ND sink_unit $sink_unit [dict get $design sink_groups ND] [voltage 0.0 v_nd 1.0] [voltage 0.0 x_d 1.0] [voltage 0.0] \
            NDC cascode_n $cascode_n 1 [voltage $v_vc x_d -1.0] [voltage 0.0 v_nd 1.0 x_d -1.0] [voltage 0.0 x_d 1.0]] {
        lassign [group $name [dict get $devices $device] $entry $units $vgs $vds $vsb f] extra group_equations
        lappend names {*}$extra
        lappend equations {*}$group_equations
    }
    lassign [solve_system chain $names $equations $vdd {y_f} \
        [list furrow::outputs::chain_guess $devices $design $vdd $op]] u
    foreach name $names value $u {
        set $name $value
    }
    set result [dict create v_nd $v_nd i_feed [expr {exp($f)}]]

    # Outputs into their pins
    foreach {pin group} $pins {
        set units_name [expr {[string match isrc* $pin] ? "pmos_groups" : "sink_groups"}]
        set units [dict get $design $units_name $group]
        if {[string match isrc* $pin]} {
            set branch [list \
                $group p_unit $p_unit $units [voltage $v_sg] [voltage $vdd node -1.0] [voltage 0.0] \
                ${group}C cascode_p $cascode_p 1 [voltage [expr {-$v_pc}] node 1.0] [voltage [expr {-$source_pin}] node 1.0] \
                    [voltage $vdd node -1.0]]
            set follow {node}
        } else {
            set branch [list \
                $group sink_unit $sink_unit $units [voltage $v_nd] [voltage 0.0 node 1.0] [voltage 0.0] \
                ${group}C cascode_n $cascode_n 1 [voltage $v_vc node -1.0] [voltage [expr {$vdd - $sink_pin}] node -1.0] \
                    [voltage 0.0 node 1.0]]
            set follow {}
        }
        set names {node i}
        set equations {}
        foreach {name device entry units vgs vds vsb} $branch {
            lassign [group $name [dict get $devices $device] $entry $units $vgs $vds $vsb i] extra group_equations
            lappend names {*}$extra
            lappend equations {*}$group_equations
        }
        lassign [solve_system $pin $names $equations $vdd $follow \
            [list furrow::outputs::output_guess $devices $design $vdd $op $pin $group $v_nd $x_d]] u
        dict set result $pin [expr {exp([lindex $u 1])}]
    }
    return $result
}

# First guesses of the sink chain and of an output, from the loop
proc furrow::outputs::chain_guess {devices design vdd op} {
    set v_sg [expr {$vdd - [dict get $op v_pg]}]
    set p [dict get $devices p_unit]
    set s [dict get $devices sink_unit]
    set y_f [dict get $op y1]
    set v_nd [dict get $op v_ng]
    set x_d [expr {$v_nd / 2.0}]
    return [dict create y_f $y_f v_nd $v_nd x_d $x_d \
        f [expr {log([dict get $op i_out] * [dict get $design pmos_groups PF] / [dict get $design pmos_groups P1])}] \
        PF_m [stack_node $p $v_sg [expr {$vdd - $y_f}] 0.0] ND_m [stack_node $s $v_nd $x_d 0.0]]
}

proc furrow::outputs::output_guess {devices design vdd op pin group v_nd x_d} {
    set v_sg [expr {$vdd - [dict get $op v_pg]}]
    if {[string match isrc* $pin]} {
        set node [dict get $op y1]
        set units [dict get $design pmos_groups $group]
        set middle [stack_node [dict get $devices p_unit] $v_sg [expr {$vdd - $node}] 0.0]
    } else {
        set node $x_d
        set units [dict get $design sink_groups $group]
        set middle [stack_node [dict get $devices sink_unit] $v_nd $node 0.0]
    }
    set i [expr {log([dict get $op i_out] * $units / [dict get $design pmos_groups P1])}]
    return [dict create node $node i $i ${group}_m $middle ${group}C_m 0.0]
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
    set devices [devices $fit $design]
    set points {}
    for {set i 0} {$i < $count} {incr i} {
        set vdd [expr {$from + $i * $step}]
        if {$guess eq ""} {
            set guess [dict get [furrow::solve::point $fit $design $vdd $options] i_out]
        }
        set op [loop_root $fit $design $vdd $options $guess $devices]
        set guess [dict get $op i_out]
        set here [currents $fit $design $vdd $op $devices]
        set up [currents $fit $design [expr {$vdd + 0.005}] \
            [loop_root $fit $design [expr {$vdd + 0.005}] $options $guess $devices] $devices]
        set down [currents $fit $design [expr {$vdd - 0.005}] \
            [loop_root $fit $design [expr {$vdd - 0.005}] $options $guess $devices] $devices]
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
