namespace eval furrow::lm {}

# Solve a x = b by Gauss elimination with partial pivoting. A row is updated whole by lmap, which is faster
# in Tcl than an inner loop; the entries left of the pivot are never read again.
proc furrow::lm::solve {a b} {
    set size [llength $b]
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $a $row $col]) > abs([lindex $a $pivot $col])} {
                set pivot $row
            }
        }
        if {[lindex $a $pivot $col] == 0.0} {
            error "furrow: singular system in the least-squares step"
        }
        if {$pivot != $col} {
            set swap [lindex $a $col]
            lset a $col [lindex $a $pivot]
            lset a $pivot $swap
            set swap [lindex $b $col]
            lset b $col [lindex $b $pivot]
            lset b $pivot $swap
        }
        set top [lindex $a $col]
        set diagonal [lindex $top $col]
        set top_right [lindex $b $col]
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $a $row $col] / $diagonal}]
            if {$factor != 0.0} {
                lset a $row [lmap x [lindex $a $row] y $top {expr {$x - $factor * $y}}]
                lset b $row [expr {[lindex $b $row] - $factor * $top_right}]
            }
        }
    }
    set x [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $b $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $a $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $a $row $row]}]
    }
    return $x
}

proc furrow::lm::cost {residuals} {
    set sum 0.0
    foreach r $residuals {
        set sum [expr {$sum + $r * $r}]
    }
    return $sum
}

# Levenberg-Marquardt on a command that maps a parameter list to residuals.
# The Jacobian is taken by forward differences. Returns {parameters cost}.
proc furrow::lm::minimise {command start {iterations 100}} {
    set p $start
    set size [llength $p]
    set r [{*}$command $p]
    set current [cost $r]
    set damping 1e-3

    for {set iteration 0} {$iteration < $iterations} {incr iteration} {
        set columns {}
        for {set k 0} {$k < $size} {incr k} {
            set step 1e-6
            set trial $p
            lset trial $k [expr {[lindex $p $k] + $step}]
            set shifted [{*}$command $trial]
            lappend columns [lmap a $shifted b $r {expr {($a - $b) / $step}}]
        }
        set normal {}
        set gradient {}
        for {set i 0} {$i < $size} {incr i} {
            set row {}
            for {set k 0} {$k < $size} {incr k} {
                set sum 0.0
                foreach a [lindex $columns $i] b [lindex $columns $k] {
                    set sum [expr {$sum + $a * $b}]
                }
                lappend row $sum
            }
            lappend normal $row
            set sum 0.0
            foreach a [lindex $columns $i] b $r {
                set sum [expr {$sum - $a * $b}]
            }
            lappend gradient $sum
        }

        # A parameter that the residuals hardly see still gets a damping floor
        set largest 0.0
        for {set i 0} {$i < $size} {incr i} {
            set largest [expr {max($largest, [lindex $normal $i $i])}]
        }
        set floor [expr {max(1e-9 * $largest, 1e-300)}]
        set improved 0
        for {set attempt 0} {$attempt < 20} {incr attempt} {
            set damped $normal
            for {set i 0} {$i < $size} {incr i} {
                set diagonal [lindex $normal $i $i]
                lset damped $i $i [expr {$diagonal + $damping * max($diagonal, $floor)}]
            }
            if {[catch {solve $damped $gradient} delta]} {
                set damping [expr {$damping * 10.0}]
                continue
            }
            set trial [lmap a $p d $delta {expr {$a + $d}}]
            if {[catch {{*}$command $trial} trial_r]} {
                set damping [expr {$damping * 10.0}]
                continue
            }
            set trial_cost [cost $trial_r]
            if {$trial_cost < $current} {
                set improved 1
                break
            }
            set damping [expr {$damping * 10.0}]
        }
        if {!$improved} {
            break
        }
        set gain [expr {($current - $trial_cost) / max($current, 1e-300)}]
        set p $trial
        set r $trial_r
        set current $trial_cost
        set damping [expr {max($damping / 10.0, 1e-9)}]
        if {$gain < 1e-10} {
            break
        }
    }
    return [list $p $current]
}
