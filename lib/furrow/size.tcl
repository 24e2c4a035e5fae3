namespace eval furrow::size {
    variable r_steps 25
    variable slot_margins {stack {1.9 1.65} single {1.0 0.9} resistor {0.48 4.68}}
    variable ring_width 1.54        ;# um, a tap ring and its spacing on each side of an array
    variable loose_share 3.0        ;# devices outside the arrays, drawn in rows with rings and lanes
    variable channel_share 1.05     ;# the gaps between the cells
}

proc furrow::size::load_spec {path} {
    if {![file exists $path]} {
        error "furrow: spec file $path is missing"
    }
    set spec [furrow::read_setting $path spec "spec file"]
    foreach key {cell target vdd corners targets grid} {
        if {![dict exists $spec $key]} {
            error "furrow: spec file $path has no $key"
        }
    }
    foreach key {i_low i_high s_max headroom sigma supply_current} {
        if {![dict exists $spec targets $key]} {
            error "furrow: spec file $path has no target $key"
        }
    }
    return $spec
}

# CANDIDATES
proc furrow::size::candidates {spec} {
    set grid [dict get $spec grid]
    set result {}
    foreach m [dict get $grid m] {
        foreach m_prime [dict get $grid m_prime] {
            if {$m <= $m_prime} {
                continue
            }
            foreach wn [dict get $grid nmos w] {
                foreach ln [dict get $grid nmos l] {
                    foreach wp [dict get $grid pmos w] {
                        foreach lp [dict get $grid pmos l] {
                            set design [dict create cell [dict get $spec cell] target [dict get $spec target] \
                                m $m m_prime $m_prime]
                            dict set design nmos_unit [dict create type [dict get $grid nmos type] w $wn l $ln]
                            dict set design pmos_unit [dict merge [dict remove [dict get $grid pmos] w l] \
                                [dict create w $wp l $lp]]
                            if {[dict exists $spec template]} {
                                set design [dict merge $design [dict get $spec template]]
                            } else {
                                dict set design resistor [dict create type [dict get $grid resistor type] \
                                    w [dict get $grid resistor w] l 100.0]
                            }
                            lappend result $design
                        }
                    }
                }
            }
        }
    }
    return $result
}

# Resistor length for the target current at the nominal corner and supply.
# In weak inversion I_OUT goes as 1/R, so each step scales L by I_OUT / target.
proc furrow::size::fit_resistor {fit design spec} {
    variable r_steps
    if {[dict exists $design trim]} {
        # Range rule: a trim unit is at least R(16)/64, so code 16 leaves at most 64 units in
        set trim [dict get $design trim]
        set units [expr {[dict get $trim fixed] + (1 << [dict get $trim bits]) - 1 - 16}]
        if {$units > 64} {
            error "furrow: [dict get $design cell] leaves $units trim units in at code 16, so a unit is below R(16)/64"
        }
    }
    set target [dict get $spec target]
    set vdd [dict get $spec nominal vdd]
    set guess ""
    set tried [dict create]
    for {set step 0} {$step < $r_steps} {incr step} {
        set options [furrow::solve::options $fit $design]
        if {$guess eq ""} {
            set i_out [dict get [furrow::solve::point $fit $design $vdd $options top] i_out]
        } else {
            set i_out [furrow::solve::current_near $fit $design $vdd $options $guess]
        }
        set ratio [expr {$i_out / $target}]
        # I_OUT goes about as 1/R, so the next length starts from the target
        set guess $target
        if {[dict exists $design trim]} {
            # The trim unit is drawn on a 0.01 um grid, so the search can swing
            # between two lengths: it then keeps the nearer of them.
            set current [format %.2f [dict get $design trim unit l]]
            dict set tried $current [expr {abs($ratio - 1.0)}]
            set length [format %.2f [expr {round($current * $ratio * 100.0) / 100.0}]]
            if {[dict exists $tried $length]} {
                set best [lindex [lsort -real -stride 2 -index 1 $tried] 0]
                dict set design trim unit l $best
                return $design
            }
            dict set design trim unit l $length
            continue
        }
        if {abs($ratio - 1.0) < 1e-4} {
            return $design
        }
        set length [expr {[dict get $design resistor l] * $ratio}]
        if {$length > 5000.0} {
            error "furrow: [dict get $design cell] needs more than 5 mm of resistor"
        }
        dict set design resistor l [format %.3f $length]
    }
    error "furrow: the resistor for [dict get $spec target] A did not settle in $r_steps steps"
}

# FIGURES
# V_DS headroom of M2 over the EKV saturation voltage 2 U_T sqrt(ic + 1/4) + 3 U_T
proc furrow::size::headroom {fit design op} {
    set u_t [dict get $fit u_t]
    set ic [furrow::solve::inversion $fit [dict get $design nmos_unit] [expr {[dict get $op i_out] / [dict get $design m]}]]
    set saturation [expr {2.0 * $u_t * sqrt($ic + 0.25) + 3.0 * $u_t}]
    return [expr {[dict get $op v_x] - [dict get $op v_s] - $saturation}]
}

# Pelgrom estimate of sigma(I_OUT) / I_OUT: the loop turns an offset dV into
# dI / I = dV / (I_OUT R). M1 against the M2 array, and the pfet mirror's
# offset seen through M1's slope.
proc furrow::size::sigma {fit design op} {
    set u_t [dict get $fit u_t]
    set n_unit [dict get $design nmos_unit]
    set p_unit [dict get $design pmos_unit]
    set m [dict get $design m]
    set m_prime [dict get $design m_prime]
    set a_n [dict get $fit avt [dict get $n_unit type] avt]
    set a_p [dict get $fit avt [dict get $p_unit type] avt]
    set gate_n [expr {[dict get $n_unit w] * [dict get $n_unit l]}]
    set series [expr {[dict exists $p_unit series] ? [dict get $p_unit series] : 1}]
    set gate_p [expr {[dict get $p_unit w] * [dict get $p_unit l] * $series}]
    set offset_n [expr {$a_n / sqrt(2.0) * sqrt(1.0 / $gate_n + 1.0 / ($m * $gate_n))}]
    set offset_p [expr {$a_p / sqrt(2.0) * sqrt(1.0 / $gate_p + 1.0 / ($m_prime * $gate_p))}]
    set ic_p [furrow::solve::inversion $fit $p_unit [dict get $op i_ref]]
    set n_p [dict get [furrow::solve::nearest_fit $fit $p_unit] n0]
    set n_n [dict get [furrow::solve::nearest_fit $fit $n_unit] n0]
    set gm_p [expr {1.0 / ($n_p * $u_t * (0.5 + sqrt(0.25 + $ic_p)))}]
    set loop [expr {sqrt($offset_n ** 2 + ($n_n * $u_t * $gm_p * $offset_p) ** 2)}]
    return [expr {$loop / [dict get $op v_s]}]
}

# AREA
# A design with arrays (wmf_ref) is estimated as the layout scripts draw it: every slot of every array with
# its dummies at the pitch that cells/lib/layout.tcl gives a slot, a tap ring around each array, and the
# devices outside the arrays at their own pitch with a share for their rows, rings and lanes. The pitches are
# read off the library's spacings: a stack of turned devices takes its widths plus 1.9 um across and its
# length plus 1.65 um along, a single upright device its length plus 0.9 um and its width plus 1 um, and a
# res_xhigh_po unit its width plus 0.48 um and its length plus 4.68 um (heads and contacts). doc/sizer.rst
# gives the error against the drawn block. A plain core keeps the gate estimate below.
proc furrow::size::slot_area {spec} {
    variable slot_margins
    if {[string match res_* [dict get $spec type]]} {
        regexp {_(\d+)p(\d+)$} [dict get $spec type] -> whole part
        lassign [dict get $slot_margins resistor] across along
        return [expr {("$whole.$part" + $across) * ([dict get $spec l] + $along)}]
    }
    set series [expr {[dict exists $spec series] ? [dict get $spec series] : 1}]
    if {$series > 1} {
        lassign [dict get $slot_margins stack] across along
        return [expr {($series * [dict get $spec w] + $across) * ([dict get $spec l] + $along)}]
    }
    lassign [dict get $slot_margins single] across along
    return [expr {([dict get $spec w] + $across) * ([dict get $spec l] + $along)}]
}

proc furrow::size::drawn_area {design} {
    variable ring_width
    variable loose_share
    variable channel_share
    set total 0.0
    dict for {name array} [dict get $design arrays] {
        set unit [dict get $design [dict get $array unit]]
        if {[dict get $array unit] eq "trim"} {
            set unit [dict get $design trim unit]
        }
        set rows [llength [dict get $array rows]]
        set columns [llength [lindex [dict get $array rows] 0]]
        if {![dict exists $array ring] || [dict get $array ring]} {
            incr rows 2
            incr columns 2
        }
        set slot [slot_area $unit]
        set side [expr {sqrt($slot * $columns / $rows)}]
        set width [expr {$columns * $slot / $side}]
        set height [expr {$rows * $side}]
        set total [expr {$total + ($width + 2 * $ring_width) * ($height + 2 * $ring_width)}]
    }
    # A pfet cascode on each pfet group, an nfet cascode on each sink group and M2C
    set loose_area [expr {[dict size [dict get $design pmos_groups]] * [slot_area [dict get $design cascode_p]] \
        + ([dict size [dict get $design sink_groups]] + 1) * [slot_area [dict get $design cascode_n]]}]
    foreach group {bias startup} {
        if {[dict exists $design $group]} {
            foreach spec [dict values [dict get $design $group]] {
                set loose_area [expr {$loose_area + [slot_area $spec]}]
            }
        }
    }
    set switches [dict get $design trim bits]
    set loose_area [expr {$loose_area + $switches * [slot_area [dict get $design trim switch]]}]
    return [expr {$channel_share * ($total + $loose_share * $loose_area)}]
}

# Gate area of the core and mirror units times two, and the resistor's
# length times 2 um (all trim units, where the design has a trim)
proc furrow::size::area {design} {
    if {[dict exists $design arrays]} {
        return [drawn_area $design]
    }
    set n_unit [dict get $design nmos_unit]
    set p_unit [dict get $design pmos_unit]
    set series [expr {[dict exists $p_unit series] ? [dict get $p_unit series] : 1}]
    set p_count [expr {[dict exists $design pmos_groups] ? [tcl::mathop::+ {*}[dict values [dict get $design pmos_groups]]] \
        : [dict get $design m_prime] + 1}]
    set gates [expr {([dict get $design m] + 1) * [dict get $n_unit w] * [dict get $n_unit l] \
        + $p_count * $series * [dict get $p_unit w] * [dict get $p_unit l]}]
    if {[dict exists $design trim]} {
        set trim [dict get $design trim]
        set length [expr {([dict get $trim fixed] + (1 << [dict get $trim bits]) - 1) * [dict get $trim unit l]}]
    } else {
        set length [dict get $design resistor l]
    }
    return [expr {2.0 * $gates + 2.0 * $length}]
}

# Every row at one corner over the supply range. Where the design has
# outputs, the current and S rows are those of the outputs, and the core's
# own figures are kept beside them for the report.
proc furrow::size::corner_rows {fit design spec} {
    lassign [dict get $spec vdd] from to step
    set options [furrow::solve::options $fit $design]
    set points [furrow::solve::sweep $fit $design $from $to $step $options top]
    set currents [lmap point $points {dict get $point i_out}]
    set sensitivities [lmap point $points {dict get $point s}]
    set first [lindex $points 0]
    set supply [tcl::mathfunc::max {*}[lmap point $points {supply_current $design $point}]]
    set rows [dict create i_low [tcl::mathfunc::min {*}$currents] i_high [tcl::mathfunc::max {*}$currents] \
        s_max [tcl::mathfunc::max {*}$sensitivities] headroom [headroom $fit $design $first] \
        supply_current $supply points $points]
    if {[furrow::outputs::present $design]} {
        set outputs [furrow::outputs::summary \
            [furrow::outputs::sweep $fit $design $from $to $step $options [dict get $first i_out]]]
        dict set rows core [dict filter $rows key i_low i_high s_max]
        dict set rows outputs $outputs
        foreach {key pick} {i_low min i_high max s_max max} {
            dict set rows $key [tcl::mathfunc::$pick {*}[lmap pin [dict keys $outputs] {dict get $outputs $pin $key}]]
        }
    }
    return $rows
}

# The core's two branches, or, where the design has pfet groups, every pfet
# unit at the P1 unit current and the two bias branches fed by the pvc copy
proc furrow::size::supply_current {design point} {
    if {![dict exists $design pmos_groups P1]} {
        return [expr {[dict get $point i_out] + [dict get $point i_ref]}]
    }
    set unit [expr {[dict get $point i_out] / [dict get $design pmos_groups P1]}]
    set units [tcl::mathop::+ {*}[dict values [dict get $design pmos_groups]]]
    set bias [expr {$unit * [dict get $design bias pvc w] / [dict get $design pmos_unit w]}]
    return [expr {$unit * $units + 2.0 * $bias}]
}

# Margin of a row: positive where the row is met, as a fraction of its limit
proc furrow::size::margins {rows targets} {
    set result [dict create]
    dict set result i_low [expr {[dict get $rows i_low] / [dict get $targets i_low] - 1.0}]
    dict set result i_high [expr {1.0 - [dict get $rows i_high] / [dict get $targets i_high]}]
    dict set result s_max [expr {1.0 - [dict get $rows s_max] / [dict get $targets s_max]}]
    dict set result headroom [expr {[dict get $rows headroom] / [dict get $targets headroom] - 1.0}]
    dict set result supply_current [expr {1.0 - [dict get $rows supply_current] / [dict get $targets supply_current]}]
    if {[dict exists $rows sigma]} {
        dict set result sigma [expr {1.0 - [dict get $rows sigma] / [dict get $targets sigma]}]
    }
    return $result
}

proc furrow::size::worst {margins} {
    tcl::mathfunc::min {*}[dict values $margins]
}

# SEARCH
# Every candidate gets its resistor at the nominal point and is screened
# there; the survivors, smallest first, run every corner over the supply
# range until one meets every target.
proc furrow::size::search {spec fits_dir} {
    set nominal [dict get $spec nominal corner]
    set fits [dict create]
    foreach corner [dict get $spec corners] {
        dict set fits $corner [furrow::fit::load $fits_dir $corner]
    }
    set fit [dict get $fits $nominal]
    set targets [dict get $spec targets]

    set screened {}
    set log {}
    foreach design [candidates $spec] {
        set label "m [dict get $design m] m' [dict get $design m_prime] n [dict get $design nmos_unit w]/[dict get $design nmos_unit l] p [dict get $design pmos_unit w]/[dict get $design pmos_unit l]"
        if {[catch {fit_resistor $fit $design $spec} sized]} {
            lappend log "$label: $sized"
            continue
        }
        set options [furrow::solve::options $fit $sized]
        set op [furrow::solve::point_near $fit $sized [dict get $spec nominal vdd] $options [dict get $spec target]]
        set estimate [sigma $fit $sized $op]
        if {$estimate > [dict get $targets sigma]} {
            lappend log [format "%s: sigma %.4f over the target" $label $estimate]
            continue
        }
        lappend screened [list [area $sized] $sized $estimate]
    }
    if {[llength $screened] == 0} {
        error "furrow: no candidate passes the screening at $nominal\n[join $log \n]"
    }

    foreach entry [lsort -real -index 0 $screened] {
        lassign $entry area design estimate
        set report [dict create]
        set met 1
        foreach corner [dict get $spec corners] {
            if {[catch {corner_rows [dict get $fits $corner] $design $spec} rows]} {
                set met 0
                lappend log "[dict get $design cell] of area $area: $rows"
                break
            }
            if {$corner eq $nominal} {
                dict set rows sigma $estimate
            }
            set margin [margins $rows $targets]
            dict set report $corner [dict create rows [dict remove $rows points] margins $margin]
            if {[worst $margin] < 0.0} {
                set met 0
            }
        }
        if {$met} {
            return [dict create design $design area $area report $report screened [llength $screened] log $log]
        }
    }
    error "furrow: no screened candidate meets every target at every corner\n[join $log \n]"
}

# OUTPUT
proc furrow::size::write_design {result spec_path fits_dir path} {
    set design [dict get $result design]
    set lines {}
    lappend lines "# Written by furrow size (lib/furrow/size.tcl) from $spec_path on $fits_dir."
    set head [dict create cell [dict get $design cell]]
    foreach key {target m m_prime} {
        if {[dict exists $design $key]} {
            dict set head $key [dict get $design $key]
        }
    }
    lappend lines "set design [list $head]"
    dict for {key value} [dict remove $design cell target m m_prime] {
        lappend lines "dict set design $key [list $value]"
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc furrow::size::format_report {result spec_path} {
    set lines {}
    set design [dict get $result design]
    lappend lines "Written by furrow size (lib/furrow/size.tcl) from $spec_path."
    set resistor [expr {[dict exists $design trim] ? "trim unit [dict get $design trim unit]" : [dict get $design resistor]}]
    lappend lines [format "Chosen: m %d, m' %d, nmos unit %s, pmos unit %s, resistor %s, area estimate %.0f um2, %d candidates screened." \
        [dict get $design m] [dict get $design m_prime] [dict get $design nmos_unit] [dict get $design pmos_unit] \
        $resistor [dict get $result area] [dict get $result screened]]
    lappend lines ""
    lappend lines [format "%-6s %-11s %-11s %-9s %-11s %-12s %-8s" corner "i_low nA" "i_high nA" s_max "headroom V" "supply uA" sigma]
    dict for {corner entry} [dict get $result report] {
        set rows [dict get $entry rows]
        set margins [dict get $entry margins]
        set sigma [expr {[dict exists $rows sigma] ? [format %.4f [dict get $rows sigma]] : "-"}]
        lappend lines [format "%-6s %-11.2f %-11.2f %-9.4f %-11.3f %-12.4f %-8s" $corner \
            [expr {[dict get $rows i_low] * 1e9}] [expr {[dict get $rows i_high] * 1e9}] [dict get $rows s_max] \
            [dict get $rows headroom] [expr {[dict get $rows supply_current] * 1e6}] $sigma]
        set text {}
        dict for {key value} $margins {
            lappend text [format "%s %+.1f%%" $key [expr {100.0 * $value}]]
        }
        lappend lines "       margins: [join $text {, }]"
    }

    # Outputs
    set first [lindex [dict values [dict get $result report]] 0]
    if {[dict exists $first rows outputs]} {
        lappend lines ""
        lappend lines [format "The i_low, i_high and s_max rows are the outputs' (isrc0 and isrc1 into %g V, isnk0 and isnk1 from V_DD - %g V):" \
            $furrow::outputs::source_pin $furrow::outputs::sink_pin]
        lappend lines [format "%-6s %-7s %-11s %-11s %s" corner output "i_low nA" "i_high nA" s_max]
        dict for {corner entry} [dict get $result report] {
            set figures [dict merge [dict create core [dict get $entry rows core]] [dict get $entry rows outputs]]
            dict for {name row} $figures {
                lappend lines [format "%-6s %-7s %-11.2f %-11.2f %.4f" $corner $name [expr {[dict get $row i_low] * 1e9}] \
                    [expr {[dict get $row i_high] * 1e9}] [dict get $row s_max]]
            }
        }
    }
    return [join $lines \n]
}
