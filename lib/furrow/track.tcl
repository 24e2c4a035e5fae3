namespace eval furrow::track {}

# Compares predicted and measured figures, each a dict of corner to a list of
# {vdd i_out s}. Fails, naming corner, supply and figure, where a prediction
# is off by more than tolerance. Returns the worst error of each figure.
proc furrow::track::compare {predicted measured tolerance} {
    set worst [dict create i_out {error 0.0} s {error 0.0}]
    foreach entry [errors $predicted $measured] {
        lassign $entry corner vdd figure error value reference
        if {abs($error) > abs([dict get $worst $figure error])} {
            dict set worst $figure [dict create error $error corner $corner vdd $vdd]
        }
        if {abs($error) > $tolerance} {
            error [format "furrow: tracking: %s at %s and V_DD = %g V is off by %+.1f%% (predicted %.5g, ngspice %.5g)" \
                $figure $corner $vdd [expr {100.0 * $error}] $value $reference]
        }
    }
    return $worst
}

# The same comparison as a figure, not a gate: tolerances gives a limit for
# each of i_out and s. Returns the worst error of each figure, the count of
# points, the count with both figures within their limits, and every figure
# past its limit as a miss {corner vdd figure error predicted measured}.
proc furrow::track::figure {predicted measured tolerances} {
    foreach figure {i_out s} {
        if {![dict exists $tolerances $figure] || ![furrow::fit::is_number [dict get $tolerances $figure]]} {
            error "furrow: tracking: no limit for $figure"
        }
    }
    set worst [dict create i_out {error 0.0} s {error 0.0}]
    set misses {}
    set missed [dict create]
    set points [dict create]
    foreach entry [errors $predicted $measured] {
        lassign $entry corner vdd figure error value reference
        dict set points [list $corner $vdd] 1
        if {abs($error) > abs([dict get $worst $figure error])} {
            dict set worst $figure [dict create error $error corner $corner vdd $vdd]
        }
        if {abs($error) > [dict get $tolerances $figure]} {
            lappend misses $entry
            dict set missed [list $corner $vdd] 1
        }
    }
    return [dict create worst $worst points [dict size $points] \
        within [expr {[dict size $points] - [dict size $missed]}] misses $misses]
}

# Every point's relative error of each figure, {corner vdd figure error
# predicted measured}, after checking that both sides hold the same points
proc furrow::track::errors {predicted measured} {
    if {[dict size $predicted] == 0} {
        error "furrow: tracking: no predicted points"
    }
    set result {}
    dict for {corner points} $predicted {
        if {![dict exists $measured $corner]} {
            error "furrow: tracking: no ngspice points at $corner"
        }
        set others [dict get $measured $corner]
        if {[llength $others] != [llength $points]} {
            error "furrow: tracking: $corner has [llength $points] predicted and [llength $others] measured points"
        }
        foreach point $points other $others {
            lassign $point vdd i_out s
            lassign $other measured_vdd measured_i measured_s
            if {abs($vdd - $measured_vdd) > 1e-6} {
                error "furrow: tracking: $corner compares V_DD = $vdd V with $measured_vdd V"
            }
            foreach figure {i_out s} value [list $i_out $s] reference [list $measured_i $measured_s] {
                if {![furrow::fit::is_number $value] || ![furrow::fit::is_number $reference] || $reference == 0.0} {
                    error "furrow: tracking: $figure at $corner and V_DD = $vdd V is not a number"
                }
                lappend result [list $corner $vdd $figure [expr {$value / $reference - 1.0}] $value $reference]
            }
        }
    }
    return $result
}

proc furrow::track::format_miss {name miss} {
    lassign $miss corner vdd figure error value reference
    return [format "miss: %s %s at %s and V_DD = %g V is off by %+.1f%% (predicted %.5g, ngspice %.5g)" \
        $name $figure $corner $vdd [expr {100.0 * $error}] $value $reference]
}
