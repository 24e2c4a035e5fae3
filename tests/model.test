package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow
if {[info commands furrow::model::read_params] eq ""} {
    source [file join $root lib furrow model.tcl]
}
set scratch [file join $root build tests model]
file delete -force $scratch
file mkdir $scratch
set params [file join $root models wmf_ref_params.spice]
set config [file join $root signoff wmf_ref.toml]

# The model compiled for this file alone, so that no make step or other run can leave it stale
set osdi [file join $scratch wmf_ref.osdi]
if {[catch {exec openvaf [file join $root models wmf_ref.va] -o $osdi 2>@1} message]} {
    puts "openvaf failed: $message"
}

# RUNS OF THE MODEL
# One operating point of the model alone: supply, each trim pin's voltage (by default the code's levels),
# temperature. Returns the four output currents and the supply current in A.
set serial 0
proc model_point {corner vdd code args} {
    global scratch osdi serial
    set options [dict merge [dict create params $::params temp 27 pins {}] $args]
    set pins [dict get $options pins]
    foreach bit {4 3 2 1 0} {
        if {![dict exists $pins trim$bit]} {
            dict set pins trim$bit [expr {(($code >> $bit) & 1) * $vdd}]
        }
    }
    set dir [file join $scratch [format point%03d [incr serial]]]
    file mkdir $dir
    set lines [list "model point" ".include [dict get $options params]" ".temp [dict get $options temp]" \
        "Vdd vdd 0 $vdd" "Vss vss 0 0" "Vsrc0 isrc0 0 0.5" "Vsrc1 isrc1 0 0.5" \
        "Esnk snkref 0 vdd 0 1" "Vsnk0 snkref isnk0 0.5" "Vsnk1 snkref isnk1 0.5"]
    foreach bit {4 3 2 1 0} {
        lappend lines "Vtrim$bit trim$bit 0 [dict get $pins trim$bit]"
    }
    lappend lines "N1 vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1 wmf_ref_$corner" \
        ".control" "pre_osdi $osdi" "op" "let src0 = i(Vsrc0)" "let src1 = i(Vsrc1)" "let snk0 = i(Vsnk0)" \
        "let snk1 = i(Vsnk1)" "let supply = -i(Vdd)" "print src0 src1 snk0 snk1 supply" ".endc" ".end"
    furrow::model::write_deck $dir "[join $lines \n]\n"
    set log [dict get [furrow::model::launch [list point $dir] 1] point]
    set figures [furrow::calibrate::figures $log]
    foreach name {src0 src1 snk0 snk1 supply} {
        if {![dict exists $figures $name]} {
            error "the model's run in $dir printed no $name"
        }
    }
    return $figures
}

# A copy of the parameter file with its lines passed through a command
proc edited_params {name command} {
    global params scratch
    set channel [open $params r]
    set lines [split [read $channel] \n]
    close $channel
    set path [file join $scratch $name.spice]
    set channel [open $path w]
    puts -nonewline $channel [join [{*}$command $lines] \n]
    close $channel
    return $path
}

# Row limits of the signoff configuration, by row name
proc row_limit {name key} {
    foreach section [furrow::model::toml_sections $::config spec] {
        if {[dict exists $section name] && [dict get $section name] eq $name} {
            if {![dict exists $section $key]} {
                error "row $name has no $key"
            }
            return [dict get $section $key]
        }
    }
    error "$::config has no row $name"
}

# HAND CALCULATION
test model-hand-point {isrc0, isnk1 and the supply current at code 5, 1.6 V, tt, from the card by hand} -body {
    set card [dict get [furrow::model::read_params $params] tt]
    dict with card {}
    # Code 5 closes the switches of bits 2 and 0, so 16 + 8 + 2 units stay in with two switches.
    set law [expr {pow(($r_fixed + 15 + $r_on) / ($r_fixed + 16 + 8 + 2 + 2 * $r_on), $g_trim)}]
    set dv [expr {1.6 - $v_ref}]
    set src [expr {$i_src * $law * (1 + $s1_src * $dv + $s2_src * $dv * $dv)}]
    set snk [expr {$i_snk * $law * (1 + $s1_snk * $dv + $s2_snk * $dv * $dv)}]
    # Both loads leave 1.1 V across their output.
    set out_src [expr {$src * (1 + $go_src * 1.1) * (1 - exp(-pow(1.1 / $v_src, $n_src)))}]
    set out_snk [expr {$snk * (1 + $go_snk * 1.1) * (1 - exp(-pow(1.1 / $v_snk, $n_snk)))}]
    set supply [expr {2 * $out_src + $k_q * 0.5 * ($src + $snk) + $i_q + $q1 * $dv + $q2 * $dv * $dv}]
    set figures [model_point tt 1.6 5]
    set problems {}
    foreach {name expected} [list src0 $out_src snk1 $out_snk supply $supply] {
        if {abs([dict get $figures $name] / $expected - 1) > 1e-6} {
            lappend problems "$name: model [dict get $figures $name], by hand $expected"
        }
    }
    list $problems [expr {$out_src > 60e-9 && $out_src < 140e-9}]
} -result {{} 1}

test model-hand-point-temperature {isnk0 at code 16, 1.5 V and 85 C follows the card's temperature law} -body {
    set card [dict get [furrow::model::read_params $params] tt]
    dict with card {}
    set kelvin [expr {85 + 273.15}]
    set reference [expr {$t_ref + 273.15}]
    set expected [expr {$i_snk * pow($kelvin / $reference, $xt) * exp($tc2 * ($kelvin - $reference) ** 2) *
        (1 + $go_snk * 1.0) * (1 - exp(-pow(1.0 / $v_snk, $n_snk)))}]
    set value [dict get [model_point tt 1.5 16 temp 85] snk0]
    expr {abs($value / $expected - 1) < 1e-6 ? "match" : "model $value, by hand $expected"}
} -result match

# TRIM RANGE
test model-trim-range {every card's codes 0 and 31 reach the block's trim range rows on isnk0 at 1.5 V} -body {
    set low_limit [row_limit trim_range_low max]
    set high_limit [row_limit trim_range_high min]
    set problems {}
    foreach corner [dict keys [furrow::model::read_params $params]] {
        set middle [dict get [model_point $corner 1.5 16] snk0]
        set low [expr {[dict get [model_point $corner 1.5 0] snk0] / $middle}]
        set high [expr {[dict get [model_point $corner 1.5 31] snk0] / $middle}]
        if {$low > $low_limit || $high < $high_limit} {
            lappend problems [format "%s: I(0)/I(16) %.4f, I(31)/I(16) %.4f" $corner $low $high]
        }
    }
    set problems
} -result {}

test model-trim-sense {a higher code gives more current, bit by bit} -body {
    set problems {}
    set before 0
    foreach code {0 1 2 4 8 16 31} {
        set value [dict get [model_point tt 1.5 $code] src0]
        if {$value <= $before} {
            lappend problems "code $code gives $value, not more than the code before"
        }
        set before $value
    }
    set problems
} -result {}

# START VOLTAGE
test model-below-start {below the start voltage no output and no supply current flows} -body {
    set card [dict get [furrow::model::read_params $params] tt]
    set below [expr {0.95 * [dict get $card v_start]}]
    set running [expr {[dict get $card v_start] + [dict get $card v_span] + 0.05}]
    set dead [model_point tt $below 16 pins {trim4 0 trim3 0 trim2 0 trim1 0 trim0 0}]
    set alive [model_point tt $running 0]
    set problems {}
    foreach name {src0 src1 snk0 snk1 supply} {
        if {abs([dict get $dead $name]) > 1e-15} {
            lappend problems "$name = [dict get $dead $name] at $below V"
        }
        if {[dict get $alive $name] < 10e-9} {
            lappend problems "$name = [dict get $alive $name] at $running V, which should run"
        }
    }
    set problems
} -result {}

# TRIM PINS BETWEEN THE LEVELS
test model-trim-pin-levels {a trim pin reads low at 0.45 vdd and high at 0.55 vdd} -body {
    set low [dict get [model_point tt 1.5 0] src0]
    set high [dict get [model_point tt 1.5 16] src0]
    set under [dict get [model_point tt 1.5 0 pins [list trim4 [expr {0.45 * 1.5}]]] src0]
    set over [dict get [model_point tt 1.5 0 pins [list trim4 [expr {0.55 * 1.5}]]] src0]
    list [expr {abs($under / $low - 1) < 1e-6}] [expr {abs($over / $high - 1) < 1e-6}]
} -result {1 1}

test model-trim-pin-half {a trim pin at exactly half the supply counts half a bit} -body {
    set card [dict get [furrow::model::read_params $params] tt]
    dict with card {}
    # trim4 at 0.75 V leaves half of its 16 units and half a switch in the chain.
    set law [expr {pow(($r_fixed + 15 + $r_on) / ($r_fixed + 8 + 0.5 * $r_on + 15), $g_trim)}]
    set expected [expr {$i_src * $law * (1 + $go_src * 1.0) * (1 - exp(-pow(1.0 / $v_src, $n_src)))}]
    set value [dict get [model_point tt 1.5 0 pins {trim4 0.75}] src0]
    expr {abs($value / $expected - 1) < 1e-6 ? "match" : "model $value, by hand $expected"}
} -result match

# PARAMETER FILE
test model-params-read {the committed file has a card for every corner of the signoff configuration} -body {
    set missing {}
    set cards [furrow::model::read_params $params]
    foreach corner [dict keys [furrow::model::corners $config]] {
        if {![dict exists $cards $corner]} {
            lappend missing $corner
        }
    }
    set missing
} -result {}

test model-params-missing {a parameter file that does not exist fails} -body {
    furrow::model::read_params [file join $scratch none.spice]
} -returnCodes error -match glob -result {*none.spice are missing*}

test model-params-missing-in-deck {a deck that includes a missing parameter file fails in ngspice} -body {
    model_point tt 1.5 16 params [file join $scratch none.spice]
} -returnCodes error -match glob -result {*point*}

test model-params-garbled-number {a value that is not a plain number fails} -body {
    furrow::model::read_params [edited_params garbled_number {apply {lines {
        lmap line $lines {regsub {^\+ tau=(\S+)$} $line {+ tau=\1x}}
    }}}]
} -returnCodes error -match glob -result {*gives tau = *x, not a number*}

test model-params-lacking {a card that lacks a parameter fails, both in the reader and in ngspice} -body {
    set path [edited_params lacking {apply {lines {lsearch -all -inline -not -regexp $lines {^\+ tau=}}}}]
    set reader [catch {furrow::model::read_params $path} message]
    set simulator [catch {model_point tt 1.5 16 params $path} message_spice]
    list $reader [string match "*lacks tau*" $message] $simulator [string match "*out of bounds*" $message_spice]
} -result {1 1 1 1}

test model-params-unknown {a parameter that the model does not have fails} -body {
    furrow::model::read_params [edited_params unknown {apply {lines {
        lmap line $lines {regsub {^\+ tau=} $line {+ tua=}}
    }}}]
} -returnCodes error -match glob -result {*sets tua, which the model does not have*}

test model-params-stray-line {a line that is no part of a card fails} -body {
    furrow::model::read_params [edited_params stray {apply {lines {linsert $lines 3 {i_src 1e-7}}}}]
} -returnCodes error -match glob -result {*is no part of a model card*}

test model-params-no-generator {a file whose first line does not name its generator fails} -body {
    furrow::model::read_params [edited_params anonymous {apply {lines {lreplace $lines 0 0 {* parameters}}}}]
} -returnCodes error -match glob -result {*does not begin by naming its generator*}

test model-params-empty {a file with no card fails} -body {
    furrow::model::read_params [edited_params empty {apply {lines {lrange $lines 0 0}}}]
} -returnCodes error -match glob -result {*holds no model card*}

# COMPARISON ARITHMETIC
# Figures of a block and a model that agree, to be moved one at a time
proc agreeing {} {
    dict create \
        current {{isrc0, code 16, 1.80 V} 100e-9 {isnk1, code 0, 1.20 V} 77e-9 {isrc1, code 31, 1.50 V} 137e-9} \
        supply {{code 16, 1.80 V} 595e-9 {code 0, 1.20 V} 440e-9} \
        compliance {{isrc0 at 1.8 V} 1.545 {isnk1 at 1.2 V} 0.215} \
        t90 {{ramp to 1.8 V} 8.05e-6 {ramp to 1.2 V} 11.1e-6}
}

proc moved {figures kind where factor {shift 0}} {
    dict set figures $kind $where [expr {[dict get $figures $kind $where] * $factor + $shift}]
    return $figures
}

proc worst {block model kind} {
    lindex [dict get [furrow::model::compare $block $model] $kind] 0
}

test model-compare-limits-current {a current 2.01% off exceeds its row, 1.99% does not} -body {
    set limit [lindex [dict get [furrow::model::limits $config] model_i_out_err_pct] 1]
    set block [agreeing]
    list [expr {[worst $block [moved $block current {isnk1, code 0, 1.20 V} 1.0201] current] > $limit}] \
        [expr {[worst $block [moved $block current {isnk1, code 0, 1.20 V} 0.9799] current] > $limit}] \
        [expr {[worst $block [moved $block current {isnk1, code 0, 1.20 V} 1.0199] current] > $limit}] \
        $limit
} -result {1 1 0 2}

test model-compare-limits-supply {a supply current 5.01% off exceeds its row, 4.99% does not} -body {
    set limit [lindex [dict get [furrow::model::limits $config] model_i_vdd_err_pct] 1]
    set block [agreeing]
    list [expr {[worst $block [moved $block supply {code 0, 1.20 V} 1.0501] supply] > $limit}] \
        [expr {[worst $block [moved $block supply {code 0, 1.20 V} 0.9499] supply] > $limit}] \
        [expr {[worst $block [moved $block supply {code 0, 1.20 V} 1.0499] supply] > $limit}] \
        $limit
} -result {1 1 0 5}

test model-compare-limits-t90 {a t90 20.1% off exceeds its row, 19.9% does not} -body {
    set limit [lindex [dict get [furrow::model::limits $config] model_t90_err_pct] 1]
    set block [agreeing]
    list [expr {[worst $block [moved $block t90 {ramp to 1.2 V} 1.201] t90] > $limit}] \
        [expr {[worst $block [moved $block t90 {ramp to 1.2 V} 0.799] t90] > $limit}] \
        [expr {[worst $block [moved $block t90 {ramp to 1.2 V} 1.199] t90] > $limit}] \
        $limit
} -result {1 1 0 20}

test model-compare-limits-compliance {a compliance voltage 50.5 mV off exceeds its row, 49.5 mV does not} -body {
    set limit [lindex [dict get [furrow::model::limits $config] model_compliance_err_mv] 1]
    set block [agreeing]
    list [expr {[worst $block [moved $block compliance {isnk1 at 1.2 V} 1 0.0505] compliance] > $limit}] \
        [expr {[worst $block [moved $block compliance {isnk1 at 1.2 V} 1 -0.0505] compliance] > $limit}] \
        [expr {[worst $block [moved $block compliance {isnk1 at 1.2 V} 1 0.0495] compliance] > $limit}] \
        $limit
} -result {1 1 0 50}

test model-compare-largest-first {of two unequal differences the larger is taken, where it comes first} -body {
    set block [agreeing]
    set model [moved [moved $block current {isrc0, code 16, 1.80 V} 1.015] current {isrc1, code 31, 1.50 V} 0.99]
    lassign [dict get [furrow::model::compare $block $model] current] difference where
    list [format %.3f $difference] $where
} -result {1.500 {isrc0, code 16, 1.80 V}}

test model-compare-largest-last {of two unequal differences the larger is taken, where it comes last} -body {
    set block [agreeing]
    set model [moved [moved $block current {isrc0, code 16, 1.80 V} 0.99] current {isrc1, code 31, 1.50 V} 1.015]
    lassign [dict get [furrow::model::compare $block $model] current] difference where
    list [format %.3f $difference] $where
} -result {1.500 {isrc1, code 31, 1.50 V}}

test model-compare-largest-each-kind {every kind takes its larger difference in both orders} -body {
    set block [agreeing]
    set results {}
    foreach {kind first second factor_small factor_large shift_small shift_large} {
        supply {code 16, 1.80 V} {code 0, 1.20 V} 1.01 1.03 0 0
        t90 {ramp to 1.8 V} {ramp to 1.2 V} 1.05 0.9 0 0
        compliance {isrc0 at 1.8 V} {isnk1 at 1.2 V} 1 1 0.01 -0.03
    } {
        foreach {one other} [list $first $second $second $first] {
            set model [moved $block $kind $one $factor_small $shift_small]
            set model [moved $model $kind $other $factor_large $shift_large]
            lappend results [format %.3f [worst $block $model $kind]] \
                [expr {[lindex [dict get [furrow::model::compare $block $model] $kind] 1] eq $other}]
        }
    }
    set results
} -result {3.000 1 3.000 1 10.000 1 10.000 1 30.000 1 30.000 1}

test model-compare-missing-figure {a figure that the model's run lacks fails} -body {
    set block [agreeing]
    set model $block
    dict unset model t90 {ramp to 1.2 V}
    furrow::model::compare $block $model
} -returnCodes error -match glob -result {*model's run has no t90 at ramp to 1.2 V*}

test model-compare-extra-figure {a figure that only the model's run has fails} -body {
    set block [agreeing]
    set model $block
    dict set model compliance {isnk0 at 1.8 V} 0.2
    furrow::model::compare $block $model
} -returnCodes error -match glob -result {*which the block's has not*}

test model-compare-garbled-figure {a figure that is not a number fails} -body {
    set block [agreeing]
    set model $block
    dict set model supply {code 16, 1.80 V} nan
    furrow::model::compare $block $model
} -returnCodes error -match glob -result {*is 'nan', not a number*}

test model-compare-no-kind {a block run without one kind of figure fails} -body {
    set block [agreeing]
    dict set block t90 {}
    furrow::model::compare $block [agreeing]
} -returnCodes error -match glob -result {*block's run has no t90 figures*}

test model-report-no-time {a model launch that took no CPU time gives no speed ratio} -body {
    set block [agreeing]
    furrow::model::report [furrow::model::compare $block $block] 8.0 0.0 9.0
} -returnCodes error -match glob -result {*no speed ratio*}

# MEASURES
test model-t90-last-crossing {t90 is the last crossing, after an overshoot and a dip} -body {
    # Up through 0.9 at 1.5 us, down at 2.5 us, up again at 3.5 us
    set rows {{0 0 0} {1e-6 0 0.4} {2e-6 0 1.4} {3e-6 0 0.4} {4e-6 0 1.4} {5e-6 0 1.0}}
    format %.3g [furrow::model::t90 $rows 0.9 test]
} -result 3.5e-06

test model-t90-parked {a current that ends below 90% gives no t90} -body {
    furrow::model::t90 {{0 0 0} {1e-6 0 1.2} {2e-6 0 0.5}} 0.9 test
} -returnCodes error -match glob -result {*ends below 90%*}

test model-t90-never {a current that never crosses gives no t90} -body {
    furrow::model::t90 {{0 0 1.0} {1e-6 0 1.2} {2e-6 0 1.1}} 0.9 test
} -returnCodes error -match glob -result {*never crosses*}

test model-crossing-interpolated {the compliance voltage is interpolated between the points either side} -body {
    set rows {{0 1.50 1.000} {0 1.52 0.995} {0 1.54 0.985} {0 1.56 0.950}}
    format %.4f [furrow::model::crossing $rows 1 2 1.0 0.99 test]
} -result 1.5300

test model-crossing-at-start {a current already below 99% at the first point fails} -body {
    furrow::model::crossing {{0 1.5 0.98} {0 1.6 0.9}} 1 2 1.0 0.99 test
} -returnCodes error -match glob -result {*at the start of the sweep*}

test model-crossing-never {a current that never falls below 99% fails} -body {
    furrow::model::crossing {{0 1.5 1.0} {0 1.6 0.995}} 1 2 1.0 0.99 test
} -returnCodes error -match glob -result {*never falls below 99%*}

test model-sweep-short {a sweep that lacks a point fails} -body {
    set rows {}
    foreach vdd {1.8 1.75 1.7 1.65 1.6 1.55 1.5 1.45 1.4 1.35 1.3 1.25} {
        lappend rows [list $vdd 1e-7 1e-7 1e-7 1e-7 -6e-7]
    }
    furrow::model::sweep_rows [dict create dc [dict create 16 $rows]] 16
} -returnCodes error -match glob -result {*has 12 points, not 13*}

test model-results-missing {a run folder without the bench's tables fails} -body {
    furrow::model::read_results [file join $scratch nothing] 0
} -returnCodes error -match glob -result {*dc_16.txt is missing*}

cleanupTests
