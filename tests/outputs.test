package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow

set design [furrow::solve::load_design [file join $root cells wmf_ref design.tcl]]
set fit [furrow::fit::load [file join $root fits sky130] tt]
set options [furrow::solve::options $fit $design]

# ROOTS
test outputs-root {the root of an increasing line is found to 1e-12} -body {
    set x [furrow::outputs::root {apply {x {expr {$x - 0.3}}}} 0.0 1.0]
    expr {abs($x - 0.3) < 1e-12}
} -result 1

test outputs-root-curved {the root of a steep exponential is found to 1e-12} -body {
    set x [furrow::outputs::root {apply {x {expr {exp(($x - 0.7) / 0.026) - 1.0}}}} 0.0 1.8]
    expr {abs($x - 0.7) < 1e-12}
} -result 1

test outputs-root-none {a function that does not change sign fails} -body {
    catch {furrow::outputs::root {apply {x {expr {$x + 1.0}}}} 0.0 1.0} message
    list $::errorCode [string match "*no balance*" $message]
} -result {{FURROW CANNOT_CARRY} 1}

test outputs-near-root-away {a root far from the guess is still found} -body {
    set x [furrow::outputs::near_root {apply {x {expr {$x - 0.9}}}} 0.2 0.0 1.8]
    expr {abs($x - 0.9) < 1e-12}
} -result 1

# STACKS
set unit {type pfet_01v8_lvt w 3 l 20}
set stack [dict replace $unit series 2]

test outputs-stack-balance {the middle node of a stack makes both units carry one current} -body {
    set f [list furrow::outputs::stack_balance $fit $unit 0.63 0.23 0.0]
    set v_m [furrow::outputs::root $f 0.0 0.23]
    set bottom [furrow::solve::device_current $fit $unit 0.63 $v_m 0.0]
    set top [furrow::solve::device_current $fit $unit [expr {0.63 - $v_m}] [expr {0.23 - $v_m}] $v_m]
    list [expr {abs($bottom / $top - 1.0) < 1e-9}] [expr {$v_m > 0.02 && $v_m < 0.1}]
} -result {1 1}

test outputs-stack-half {a stack of two in saturation carries about half of one unit, not one unit or a quarter} -body {
    set one [furrow::outputs::current $fit $unit 1 0.63 0.6 0.0]
    set two [furrow::outputs::current $fit $stack 1 0.63 0.6 0.0]
    set ratio [expr {$two / $one}]
    expr {$ratio > 0.45 && $ratio < 0.55}
} -result 1

test outputs-stack-system {a stack of two as a group of the Newton systems carries what the stack solved alone carries} -body {
    set device [furrow::solve::prepare $fit $unit]
    set worst 0.0
    foreach {vgs vds} {0.63 0.23 0.63 0.6 0.5 0.05} {
        set furrow::outputs::state {}
        lassign [furrow::outputs::group S $device $stack 3 [furrow::outputs::voltage $vgs] [furrow::outputs::voltage $vds] \
            [furrow::outputs::voltage 0.0] i] names equations
        set names [concat i $names]
        lassign [furrow::outputs::solve_system stack $names $equations 1.5 {} \
            [list apply {{names} {dict create i -16.0 S_m 0.01}} $names]] u
        set alone [furrow::outputs::current $fit $stack 3 $vgs $vds 0.0]
        set worst [expr {max($worst, abs(exp([lindex $u 0]) / $alone - 1.0))}]
    }
    expr {$worst < 1e-9}
} -result 1

test outputs-system-singular {a system whose equations do not hold its unknowns fails to settle} -body {
    set device [furrow::solve::prepare $fit $unit]
    set furrow::outputs::state {}
    set equations [list [list 0.0 {a -1.0} [list [list 1.0 $device 0.0 [furrow::outputs::voltage 0.6] \
        [furrow::outputs::voltage 0.5] [furrow::outputs::voltage 0.0]]]] [list 0.0 {a -1.0} {}]]
    catch {furrow::outputs::solve_system bad {a b} $equations 1.5 {} {apply {{} {dict create a -16.0 b 0.0}}}} message
    string match "*does not settle*" $message
} -result 1

test outputs-stack-units {units multiply a stack's current} -body {
    set one [furrow::outputs::current $fit $stack 1 0.63 0.4 0.0]
    set three [furrow::outputs::current $fit $stack 3 0.63 0.4 0.0]
    expr {abs($three / $one - 3.0) < 1e-12}
} -result 1

# A second simulation: the kit's stack in ngspice at tt
set scratch [file join $root build tests outputs]
file delete -force $scratch
set stack_dir [file join $scratch stack]
file mkdir $stack_dir
set channel [open [file join $stack_dir corner.lib] w]
puts -nonewline $channel [furrow::kit::header [furrow::kit::get sky130] tt nom]
close $channel
file copy -force [file join $root tests cases stack_point.sp] $stack_dir
furrow::run::one_thread $stack_dir
set stack_from [pwd]
cd $stack_dir
set stack_status [catch {exec ngspice -b stack_point.sp -o ngspice.out} stack_message]
cd $stack_from

# In the run of 2026-12-26: 0.3% in current and 5.6% in slope at V_SD = 0.23 V, where one unit of twice the
# length was 2.8% and 21% off.
test outputs-stack-against-ngspice {the stack at V_SD = 0.23 V within 1% of ngspice in current and 10% in d ln I / d V_SD} -body {
    set rows [furrow::fit::read_table [file join $stack_dir stack.dat] {v-sweep i(vd)} "stack check"]
    set measured [dict create]
    foreach row $rows {
        dict set measured [format %.3f [lindex $row 0]] [expr {abs([lindex $row 1])}]
    }
    set simulated [dict get $measured 0.230]
    set simulated_slope [expr {log([dict get $measured 0.235] / [dict get $measured 0.225]) / 0.01}]
    set current [furrow::outputs::current $fit $stack 1 0.63 0.23 0.0]
    set slope [expr {log([furrow::outputs::current $fit $stack 1 0.63 0.235 0.0] / \
        [furrow::outputs::current $fit $stack 1 0.63 0.225 0.0]) / 0.01}]
    list $stack_status [expr {abs($current / $simulated - 1.0) < 0.01}] [expr {abs($slope / $simulated_slope - 1.0) < 0.10}]
} -result {0 1 1}

test outputs-stack-no-run {a stack check with no ngspice table fails} -body {
    catch {furrow::fit::read_table [file join $stack_dir missing.dat] {v-sweep i(vd)} "stack check"} message
    string match "*stack check*" $message
} -result 1

# DESIGNS
test outputs-present {wmf_ref has outputs, a plain core has none} -body {
    set plain [furrow::solve::load_design [file join $root tests cases plain_sized design.tcl]]
    list [furrow::outputs::present $design] [furrow::outputs::present $plain]
} -result {1 0}

test outputs-present-partial {a design without the NS1 group has no outputs} -body {
    furrow::outputs::present [dict replace $design sink_groups {ND 2 NS0 2}]
} -result 0

test outputs-sweep-plain {a sweep of a design without outputs fails, naming it} -body {
    set plain [furrow::solve::load_design [file join $root tests cases plain_sized design.tcl]]
    catch {furrow::outputs::sweep $fit $plain 1.5 1.5 0.1 [furrow::solve::options $fit $plain]} message
    set message
} -result {furrow: plain_core has no outputs to solve}

test outputs-sweep-range {a supply range of no points fails} -body {
    catch {furrow::outputs::sweep $fit $design 1.8 1.2 0.1 $options} message
    string match "*gives*points*" $message
} -result 1

# THE LOOP WITH OUTPUTS
set core [furrow::solve::point $fit $design 1.5 $options]
set op [furrow::outputs::loop_root $fit $design 1.5 $options [dict get $core i_out]]

test outputs-loop-root {the loop closes, and its current is within 0.5% of the core solver's} -body {
    list [expr {abs([dict get $op residual]) < 1e-9}] \
        [expr {abs([dict get $op i_out] / [dict get $core i_out] - 1.0) < 0.005}]
} -result {1 1}

test outputs-loop-nodes {P1 and P2 sit below vdd by more than their cascodes' pc, and vc above M2's drain} -body {
    list [expr {[dict get $op y1] > [dict get $op v_pc]}] [expr {[dict get $op y2] > [dict get $op v_pc]}] \
        [expr {[dict get $op v_vc] > [dict get $op v_x]}] [expr {[dict get $op v_x] > [dict get $op v_s]}]
} -result {1 1 1 1}

test outputs-loop-start {the loop's root does not depend on where the relaxation starts} -body {
    set furrow::outputs::state {}
    set again [furrow::outputs::loop_root $fit $design 1.5 $options [expr {[dict get $core i_out] * 1.02}]]
    expr {abs([dict get $again i_out] / [dict get $op i_out] - 1.0) < 1e-9}
} -result 1

test outputs-currents {equal copies carry equal currents, each within 1% of the core's} -body {
    set currents [furrow::outputs::currents $fit $design 1.5 $op]
    set near 1
    foreach pin {isrc0 isrc1 isnk0 isnk1} {
        set near [expr {$near && abs([dict get $currents $pin] / [dict get $op i_out] - 1.0) < 0.01}]
    }
    list [expr {[dict get $currents isrc0] == [dict get $currents isrc1]}] \
        [expr {[dict get $currents isnk0] == [dict get $currents isnk1]}] $near
} -result {1 1 1}

test outputs-sink-pin {a sink pin nearer vss takes less current, so the sink copy is modelled at its pin} -body {
    set before $furrow::outputs::sink_pin
    set furrow::outputs::sink_pin 1.0
    set low [dict get [furrow::outputs::currents $fit $design 1.5 $op] isnk0]
    set furrow::outputs::sink_pin $before
    expr {$low < [dict get [furrow::outputs::currents $fit $design 1.5 $op] isnk0]}
} -result 1

# SWEEP AND SUMMARY
test outputs-sweep {two supplies give every output a current near 100 nA and a positive S} -body {
    set points [furrow::outputs::sweep $fit $design 1.2 1.8 0.6 $options]
    set good 1
    foreach point $points {
        dict for {pin figures} [dict get $point outputs] {
            set good [expr {$good && abs([dict get $figures i_out] / 100e-9 - 1.0) < 0.03 && [dict get $figures s] > 0.0}]
        }
    }
    list [llength $points] $good
} -result {2 1}

proc summary_points {first second} {
    set points {}
    foreach vdd {1.2 1.8} values [list $first $second] {
        lassign $values i s
        set outputs [dict create]
        foreach pin {isrc0 isrc1 isnk0 isnk1} {
            dict set outputs $pin [dict create i_out $i s $s]
        }
        lappend points [dict create vdd $vdd outputs $outputs]
    }
    return $points
}

test outputs-summary-order {the least and greatest current and greatest S are found in either order} -body {
    set first [furrow::outputs::summary [summary_points {99e-9 0.01} {101e-9 0.02}]]
    set second [furrow::outputs::summary [summary_points {101e-9 0.02} {99e-9 0.01}]]
    lmap summary [list $first $second] {
        list [dict get $summary isnk1 i_low] [dict get $summary isnk1 i_high] [dict get $summary isnk1 s_max]
    }
} -result {{99e-9 101e-9 0.02} {99e-9 101e-9 0.02}}

test outputs-summary-missing {a point without an output fails} -body {
    set points [summary_points {99e-9 0.01} {101e-9 0.02}]
    lset points 1 [dict remove [lindex $points 1] outputs]
    catch {furrow::outputs::summary $points}
} -result 1

# THE SIZER'S ROWS
test outputs-size-rows {the sizer's current and S rows for wmf_ref are the outputs', the core's kept beside them} -body {
    set spec [dict create vdd {1.2 1.8 0.6}]
    set rows [furrow::size::corner_rows $fit $design $spec]
    set outputs [dict get $rows outputs]
    set s_max [tcl::mathfunc::max {*}[lmap pin [dict keys $outputs] {dict get $outputs $pin s_max}]]
    set i_low [tcl::mathfunc::min {*}[lmap pin [dict keys $outputs] {dict get $outputs $pin i_low}]]
    list [expr {[dict get $rows s_max] == $s_max}] [expr {[dict get $rows i_low] == $i_low}] \
        [expr {[dict get $rows s_max] > [dict get $rows core s_max]}]
} -result {1 1 1}

test outputs-size-plain {a plain core's rows have no outputs} -body {
    set plain [furrow::solve::load_design [file join $root tests cases plain_sized design.tcl]]
    dict exists [furrow::size::corner_rows $fit $plain [dict create vdd {1.5 1.5 0.1}]] outputs
} -result 0

# THE COMMAND
test outputs-command {furrow solve on wmf_ref prints every output and puts them in its dict} -body {
    set text [exec [info nameofexecutable] [file join $root bin furrow] solve [file join $root cells wmf_ref design.tcl] \
        --corner tt --vdd 1.5:1.5:0.1]
    set solution [lindex [split [string trim $text] \n] end]
    set outputs [dict get [lindex $solution 2] outputs]
    list [string match "*isrc0 (nA)*isnk1 (nA)*" $text] [llength $outputs] \
        [lsort [dict keys [dict get [lindex $outputs 0] outputs]]]
} -result {1 1 {isnk0 isnk1 isrc0 isrc1}}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
