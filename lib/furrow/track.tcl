namespace eval furrow::track {}

# Compares predicted and measured figures, each a dict of corner to a list of
# {vdd i_out s}. Fails, naming corner, supply and figure, where a prediction
# is off by more than tolerance. Returns the worst error of each figure.
proc furrow::track::compare {predicted measured tolerance} {
    if {[dict size $predicted] == 0} {
        error "furrow: tracking: no predicted points"
    }
    set worst [dict create i_out {error 0.0} s {error 0.0}]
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
                set error [expr {$value / $reference - 1.0}]
                if {abs($error) > abs([dict get $worst $figure error])} {
                    dict set worst $figure [dict create error $error corner $corner vdd $vdd]
                }
                if {abs($error) > $tolerance} {
                    error [format "furrow: tracking: %s at %s and V_DD = %g V is off by %+.1f%% (predicted %.5g, ngspice %.5g)" \
                        $figure $corner $vdd [expr {100.0 * $error}] $value $reference]
                }
            }
        }
    }
    return $worst
}
