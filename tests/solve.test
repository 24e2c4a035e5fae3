package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow
set scratch [file join $root build tests solve]
file delete -force $scratch
file mkdir $scratch
set fits [furrow::fit::load [file join $root fits sky130] tt]
set weak_fits [furrow::fit::load [file join $root tests cases weak_fits] tt]

# Runs bin/furrow and returns its exit status and output.
proc furrow_command {args} {
    set status 0
    try {
        set output [exec [info nameofexecutable] [file join $::root bin furrow] {*}$args 2>@1]
    } trap CHILDSTATUS {output details} {
        set status [lindex [dict get $details -errorcode] 2]
    }
    list $status $output
}

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc relative {a b} {
    expr {abs($a / $b - 1.0)}
}

# ROOTS
test solve-zero-root {the solver never keeps the zero root, and names it as rejected} -body {
    set design [furrow::solve::load_design [file join $root tests cases plain_core.tcl]]
    set point [furrow::solve::point $fits $design 1.5 [furrow::solve::options $fits $design]]
    list [expr {[dict get $point i_out] > 1e-12}] [dict get $point root] [dict get [lindex [dict get $point rejected] 0] i_out]
} -result {1 nonzero 0.0}

test solve-no-root {a core with m below m' has no nonzero root and fails with that message} -body {
    set design [furrow::solve::load_design [file join $root tests cases weak_core.tcl]]
    dict set design m 1
    catch {furrow::solve::point $weak_fits $design 1.5 [furrow::solve::options $weak_fits $design]} message
    string match "*no nonzero root at V_DD = 1.5 V*" $message
} -result 1

# A stand-in loop whose residual crosses zero at the currents given, falling
# through the first, so that stable and unstable crossings alternate. Its
# slope in ln I_OUT is the product rule's.
proc stand_in {crossings} {
    rename furrow::solve::operating_point furrow::solve::real_operating_point
    proc furrow::solve::operating_point {fit design vdd i_out options} [string map [list @CROSSINGS@ $crossings] {
        set sign [expr {[llength {@CROSSINGS@}] % 2 == 0 ? 1.0 : -1.0}]
        set residual $sign
        set slope 0.0
        foreach crossing {@CROSSINGS@} {
            set factor [expr {log($i_out) - log($crossing)}]
            set slope [expr {$slope * $factor + $residual}]
            set residual [expr {$residual * $factor}]
        }
        dict create i_out $i_out residual $residual slope $slope
    }]
}

proc real_loop {} {
    rename furrow::solve::operating_point {}
    rename furrow::solve::real_operating_point furrow::solve::operating_point
}

test solve-second-root {with three nonzero roots the stable one of 100 nA is kept and the others named} -body {
    stand_in {1e-9 1e-8 1e-7}
    set point [furrow::solve::point {} {} 1.5 {}]
    real_loop
    list [expr {[relative [dict get $point i_out] 1e-7] < 1e-6}] \
        [lmap entry [dict get $point rejected] {dict get $entry reason}] \
        [lmap entry [lrange [dict get $point rejected] 1 end] {format %.3g [dict get $entry i_out]}]
} -result {1 {{zero root of eq. (11)} unstable {stable, below the kept root}} {1e-08 1e-09}}

test solve-top-order {from the top down the same stable root of 100 nA is kept, and the roots below it are not searched} -body {
    stand_in {1e-9 1e-8 1e-7}
    set point [furrow::solve::point {} {} 1.5 {} top]
    real_loop
    list [expr {[relative [dict get $point i_out] 1e-7] < 1e-6}] [llength [dict get $point rejected]] [dict get $point search]
} -result {1 1 top}

test solve-top-order-unstable {from the top down an unstable root above the stable one is passed and named} -body {
    stand_in {1e-9 1e-8}
    set top [furrow::solve::point {} {} 1.5 {} top]
    set full [furrow::solve::point {} {} 1.5 {}]
    real_loop
    list [expr {[relative [dict get $top i_out] 1e-9] < 1e-6}] [expr {[relative [dict get $full i_out] 1e-9] < 1e-6}] \
        [lmap entry [dict get $top rejected] {dict get $entry reason}]
} -result {1 1 {{zero root of eq. (11)} unstable}}

test solve-top-order-no-root {from the top down a core without a nonzero root fails with the message and limit of the full search} -body {
    set design [furrow::solve::load_design [file join $root tests cases wtv_core.tcl]]
    set options [furrow::solve::options $fits $design]
    catch {furrow::solve::point $fits $design 1.1 $options top} top
    catch {furrow::solve::point $fits $design 1.1 $options} full
    list [string match "*no nonzero root at V_DD = 1.1 V*resistor drop leaves M2 no drain voltage*" $top] [expr {$top eq $full}]
} -result {1 1}

test solve-floor-over {a root just over 1 pA is kept} -body {
    stand_in {1.05e-12}
    set point [furrow::solve::point {} {} 1.5 {}]
    real_loop
    expr {[relative [dict get $point i_out] 1.05e-12] < 1e-6}
} -result 1

test solve-floor-under {a root just under 1 pA is not a root the solver can keep} -body {
    stand_in {0.95e-12}
    set failed [catch {furrow::solve::point {} {} 1.5 {}} message]
    real_loop
    list $failed [string match "*no nonzero root*" $message]
} -result {1 1}

# DEVICE EVALUATIONS
# A plain core at tt over seven supplies with their S: the full search at 1.2 V,
# then every point from the one before. The core is the one furrow size picked
# for the plain spec on the fits of 2026-12-25 (tests/cases/solver_count_core.tcl),
# kept so that the count stays on one design. The limit is the count of the run
# of 2026-12-26; before the Newton steps with the devices' own slopes the same
# sweep took 34,389 evaluations.
set evaluation_limit 587

proc sweep_within {limit} {
    set design [furrow::solve::load_design [file join $::root tests cases solver_count_core.tcl]]
    set options [furrow::solve::options $::fits $design]
    furrow::solve::reset
    set points [furrow::solve::sweep $::fits $design 1.2 1.8 0.1 $options]
    set count [furrow::solve::count]
    if {[llength $points] != 7 || $count > $limit} {
        error "furrow: [llength $points] points took $count device evaluations, over the limit of $limit"
    }
    return $count
}

test solve-evaluations {a plain core's sweep of seven supplies at tt stays within the limit of device evaluations} -body {
    expr {[sweep_within $evaluation_limit] > 0}
} -result 1

test solve-evaluations-past {the same sweep held to one evaluation fewer than it takes fails} -body {
    set count [sweep_within $evaluation_limit]
    list [catch {sweep_within [expr {$count - 1}]} message] [string match "*over the limit of [expr {$count - 1}]*" $message]
} -result {1 1}

test solve-evaluations-reset {reset starts the count from zero} -body {
    sweep_within $evaluation_limit
    furrow::solve::reset
    furrow::solve::count
} -result 0

# WTV
test solve-wtv {the WTV core of eq. (14) solves at 1.8 V with the native's source near 0.47 V} -body {
    set design [furrow::solve::load_design [file join $root tests cases wtv_core.tcl]]
    set point [furrow::solve::point $fits $design 1.8 [furrow::solve::options $fits $design]]
    list [expr {[dict get $point i_out] > 50e-9 && [dict get $point i_out] < 200e-9}] \
        [expr {abs([dict get $point v_s] - 0.47) < 0.05}]
} -result {1 1}

test solve-wtv-headroom {at 1.1 V the WTV core has no room for M2 and the failure says so} -body {
    set design [furrow::solve::load_design [file join $root tests cases wtv_core.tcl]]
    catch {furrow::solve::point $fits $design 1.1 [furrow::solve::options $fits $design]} message
    string match "*no nonzero root at V_DD = 1.1 V*resistor drop leaves M2 no drain voltage*" $message
} -result 1

# DESIGN AND FIT FILES
test solve-garbled-design {a design file that does not parse fails} -body {
    set path [write_file garbled.tcl "set design \[dict create m 16"]
    lassign [furrow_command solve $path --corner tt --vdd 1.5:1.5:0.1] status output
    list $status [string match "*does not read*" $output]
} -result {1 1}

test solve-design-without-m {a design file without m fails} -body {
    set path [write_file no_m.tcl {set design [dict create m_prime 2 nmos_unit {} pmos_unit {} resistor {}]}]
    catch {furrow::solve::load_design $path} message
    string match "*has no m*" $message
} -result 1

test solve-design-bad-m {a design file with m of 2.5 fails} -body {
    set path [write_file half_m.tcl {set design [dict create m 2.5 m_prime 2 nmos_unit {} pmos_unit {} resistor {}]}]
    catch {furrow::solve::load_design $path} message
    string match "*m must be a positive whole number*" $message
} -result 1

test solve-missing-fit {a corner with no fit file fails} -body {
    lassign [furrow_command solve [file join $root tests cases plain_core.tcl] --corner tt \
        --vdd 1.5:1.5:0.1 --fits $scratch] status output
    list $status [string match "*no fits for corner tt*" $output]
} -result {1 1}

test solve-bad-range {a supply range that is not FROM:TO:STEP fails} -body {
    lassign [furrow_command solve [file join $root tests cases plain_core.tcl] --corner tt --vdd 1.5] status output
    list $status [string match "*FROM:TO:STEP*" $output]
} -result {1 1}

test solve-length-outside-fits {a device longer than every fitted length fails} -body {
    set design [furrow::solve::load_design [file join $root tests cases plain_core.tcl]]
    dict set design nmos_unit l 40
    catch {furrow::solve::point $fits $design 1.5 [furrow::solve::options $fits $design]} message
    string match "*L=40 um lies outside the fitted lengths*" $message
} -result 1

# WIDTHS
# A fitted width and length give the fit itself. Between fitted widths and
# lengths ln(I_D / W) is interpolated in ln W and ln L.
test solve-width-fitted {at a fitted width and length the device carries exactly the fitted current} -body {
    set model [furrow::fit::model $fits nfet_01v8_lvt 5 8]
    set worst 0.0
    foreach {vgs vds vsb} {0.3 0.9 0.0 0.45 0.2 0.1 0.6 1.5 0.3} {
        set current [furrow::solve::device_current $fits {type nfet_01v8_lvt w 5 l 8} $vgs $vds $vsb]
        set worst [expr {max($worst, [relative $current [furrow::ekv::drain_current $model $vgs $vds $vsb]])}]
    }
    expr {$worst < 1e-12}
} -result 1

test solve-width-bilinear {at W = 4 um and L = 6 um the current is the bilinear interpolation of the four fits around it} -body {
    set t_w [expr {log(4.0 / 3.0) / log(5.0 / 3.0)}]
    set t_l [expr {log(6.0 / 4.0) / log(8.0 / 4.0)}]
    set worst 0.0
    foreach {vgs vds vsb} {0.3 0.9 0.0 0.45 0.2 0.1 0.6 1.5 0.3} {
        set sum 0.0
        foreach w {3 5} weight_w [list [expr {1.0 - $t_w}] $t_w] {
            foreach l {4 8} weight_l [list [expr {1.0 - $t_l}] $t_l] {
                set current [furrow::ekv::drain_current [furrow::fit::model $fits nfet_01v8_lvt $w $l] $vgs $vds $vsb]
                set sum [expr {$sum + $weight_w * $weight_l * log($current / $w)}]
            }
        }
        set current [furrow::solve::device_current $fits {type nfet_01v8_lvt w 4 l 6} $vgs $vds $vsb]
        set worst [expr {max($worst, [relative $current [expr {4.0 * exp($sum)}]])}]
    }
    expr {$worst < 1e-12}
} -result 1

test solve-width-below-fits {a device narrower than every fitted width fails} -body {
    catch {furrow::solve::device_current $fits {type nfet_01v8_lvt w 0.41 l 8} 0.5 0.9 0.0} message
    string match "*nfet_01v8_lvt W=0.41 um lies outside the fitted widths 0.42 to 20 um*" $message
} -result 1

test solve-width-above-fits {a device wider than every fitted width fails} -body {
    catch {furrow::solve::device_current $fits {type pfet_01v8_lvt w 21 l 8} 0.5 0.9 0.0} message
    string match "*pfet_01v8_lvt W=21 um lies outside the fitted widths 0.42 to 20 um*" $message
} -result 1

test solve-width-nearest {the nearest fitted width in ln W lies below W = 1.3 um and above W = 1.4 um} -body {
    set below [furrow::solve::nearest_fit $fits {type nfet_01v8_lvt w 1.3 l 8}]
    set above [furrow::solve::nearest_fit $fits {type nfet_01v8_lvt w 1.4 l 8}]
    list [expr {$below eq [dict get $fits mos nfet_01v8_lvt widths 1 lengths 8]}] \
        [expr {$above eq [dict get $fits mos nfet_01v8_lvt widths 1.73 lengths 8]}]
} -result {1 1}

# pfet_01v8_lvt at W = 5.5 um and L = 2 um in ngspice, between the fitted widths
# 5 and 7 um. Its current per width falls by up to a factor 1.7 from one to the
# other at this length, so the weights taken the wrong way round miss by far
# more than the tolerance, which the second figure shows.
set width_dir [file join $scratch width]
file mkdir $width_dir
set channel [open [file join $width_dir corner.lib] w]
puts -nonewline $channel [furrow::kit::header [furrow::kit::get sky130] tt nom]
close $channel
file copy -force [file join $root tests cases width_point.sp] $width_dir
furrow::run::one_thread $width_dir
set width_from [pwd]
cd $width_dir
set width_status [catch {exec ngspice -b width_point.sp -o ngspice.out} width_message]
cd $width_from

test solve-width-against-ngspice {pfet_01v8_lvt at W = 5.5 um against ngspice within 3% from 5 nA to 2 uA} -body {
    set rows [furrow::fit::read_table [file join $width_dir width.dat] {v-sweep i(vm)} "width check"]
    set t [expr {log(5.5 / 5.0) / log(7.0 / 5.0)}]
    set worst 0.0
    set swapped_worst 0.0
    set count 0
    foreach row $rows {
        lassign $row vgs simulated
        set simulated [expr {abs($simulated)}]
        if {$simulated < 5e-9 || $simulated > 2e-6} {
            continue
        }
        incr count
        set current [furrow::solve::device_current $fits {type pfet_01v8_lvt w 5.5 l 2} $vgs 0.9 0.0]
        set worst [expr {max($worst, [relative $current $simulated])}]
        set low [expr {[furrow::solve::device_current $fits {type pfet_01v8_lvt w 5 l 2} $vgs 0.9 0.0] / 5.0}]
        set high [expr {[furrow::solve::device_current $fits {type pfet_01v8_lvt w 7 l 2} $vgs 0.9 0.0] / 7.0}]
        set swapped [expr {5.5 * exp($t * log($low) + (1.0 - $t) * log($high))}]
        set swapped_worst [expr {max($swapped_worst, [relative $swapped $simulated])}]
    }
    list $width_status [expr {$count > 30}] [expr {$worst < 0.03}] [expr {$swapped_worst > 0.1}]
} -result {0 1 1 1}

# TABLE IN V_DS
# The table correction between two V_DS points is a monotone cubic (Fritsch and Butland).
test ekv-hermite-points {at its points the cubic is the table} -body {
    set grid {0.0 1.0 2.0 3.0}
    set line {0.0 1.0 3.0 3.5}
    list [furrow::ekv::hermite $line $grid 1 0.0] [furrow::ekv::hermite $line $grid 1 1.0]
} -result {1.0 3.0}

test ekv-hermite-hand {on grid 0, 1, 2 and line 0, 1, 3 at V_DS = 0.5 the cubic gives 0.458333, by hand} -body {
    # Slopes: 1 at 0 (one-sided), 6 / (3 / 1 + 3 / 2) = 4/3 at 1. Value 0.125 * 1 + 0.5 * 1 - 0.125 * 4/3.
    format %.6f [furrow::ekv::hermite {0.0 1.0 3.0} {0.0 1.0 2.0} 0 0.5]
} -result 0.458333

test ekv-hermite-continuous {the slope just left and just right of a point agrees, where the linear table jumps} -body {
    set grid {0.0 1.0 2.0 3.0}
    set line {0.0 1.0 3.0 3.5}
    set left [expr {([furrow::ekv::hermite $line $grid 0 1.0] - [furrow::ekv::hermite $line $grid 0 0.999]) / 0.001}]
    set right [expr {([furrow::ekv::hermite $line $grid 1 0.001] - [furrow::ekv::hermite $line $grid 1 0.0]) / 0.001}]
    expr {abs($left - $right) < 0.01}
} -result 1

test ekv-hermite-monotone {a rising line with a sharp bend rises everywhere between its points, without overshoot} -body {
    set grid {0.0 0.05 0.1 0.2 0.3}
    set line {0.0 0.5 0.6 0.62 0.63}
    set previous -1.0
    set rising 1
    foreach j {0 1 2 3} {
        for {set i 0} {$i <= 20} {incr i} {
            set value [furrow::ekv::hermite $line $grid $j [expr {$i / 20.0}]]
            if {$value < $previous - 1e-12 || $value > 0.63 + 1e-12} {
                set rising 0
            }
            set previous $value
        }
    }
    set rising
} -result 1

test ekv-hermite-extremum {at a point where the line turns the slope is 0, so the cubic stays between its ends} -body {
    set grid {0.0 1.0 2.0}
    set line {0.0 1.0 0.5}
    list [furrow::ekv::point_slope $line $grid 1] [expr {[furrow::ekv::hermite $line $grid 0 0.9] <= 1.0}]
} -result {0.0 1}

# EQ. (13)
set table2 [dict create]
set channel [open [file join $root tests fixtures table2.txt] r]
foreach line [split [string trim [read $channel]] \n] {
    dict set table2 {*}$line
}
close $channel

test solve-eq13-sympy {eq. (13) on the Table 2 parameters matches sympy within 1e-9} -body {
    set ours [furrow::solve::eq13 [dict get $table2 n_s] [dict get $table2 v_th] [dict get $table2 R] \
        [dict get $table2 m] [dict get $table2 m_prime]]
    set theirs [exec python3 [file join $root tests eq13_sympy.py] [file join $root tests fixtures table2.txt]]
    list [expr {[relative $ours $theirs] < 1e-9}] [format %.4g $ours]
} -result {1 3.729e-08}

test solve-reduces-to-eq13 {in deep weak inversion with lambda 0 and M2's bulk on its source the solver gives eq. (13)} -body {
    set design [furrow::solve::load_design [file join $root tests cases weak_core.tcl]]
    set options [furrow::solve::options $weak_fits $design bulk source]
    set point [furrow::solve::point $weak_fits $design 1.5 $options]
    set expected [furrow::solve::eq13 1.05 [dict get $weak_fits u_t] [dict get $options resistance] 4 2]
    expr {[relative [dict get $point i_out] $expected] < 1e-4}
} -result 1

test solve-bulk-at-vss-lowers-current {M2's bulk at vss gives less current than at its source} -body {
    set design [furrow::solve::load_design [file join $root tests cases plain_core.tcl]]
    set vss [dict get [furrow::solve::point $fits $design 1.5 [furrow::solve::options $fits $design]] i_out]
    set source [dict get [furrow::solve::point $fits $design 1.5 [furrow::solve::options $fits $design bulk source]] i_out]
    expr {$vss < 0.95 * $source}
} -result 1

# CLOSED FORMS OF THE SENSITIVITY
# Eq. (19) is eq. (18) applied to eq. (12) exactly. Eq. (20) is eq. (18) applied
# to eq. (15) to first order in lambda, and lies 0.3 to 1.5% from the exact
# difference for these values.
test solve-eq19 {eq. (19) equals eq. (18) applied to eq. (12)} -body {
    set args_12 {2e-4 500e3 16 2 0.05 0.45 0.08}
    set vdd 1.5
    lassign $args_12 k r m m_prime lambda1 vgs1 lambda2
    set up [furrow::solve::eq12 $k $r $m $m_prime $lambda1 $vgs1 $lambda2 [expr {$vdd + 1e-4}] 0.6]
    set down [furrow::solve::eq12 $k $r $m $m_prime $lambda1 $vgs1 $lambda2 [expr {$vdd - 1e-4}] 0.6]
    set here [furrow::solve::eq12 $k $r $m $m_prime $lambda1 $vgs1 $lambda2 $vdd 0.6]
    set difference [expr {$vdd / $here * ($up - $down) / 2e-4}]
    set closed [furrow::solve::eq19 $lambda1 $vgs1 $lambda2 $vdd 0.6 $m $m_prime]
    list [expr {$closed > 0.0}] [expr {[relative $closed $difference] < 1e-5}]
} -result {1 1}

test solve-eq20 {eq. (20) within 2% of eq. (18) applied to eq. (15)} -body {
    set vdd 1.5
    foreach {k r lambda1 vgs1 lambda2 vgs4 delta} {2e-4 500e3 0.05 0.45 0.08 0.6 0.2} {}
    set up [furrow::solve::eq15 $k $r $lambda1 $vgs1 $lambda2 [expr {$vdd + 1e-4}] $vgs4 $delta]
    set down [furrow::solve::eq15 $k $r $lambda1 $vgs1 $lambda2 [expr {$vdd - 1e-4}] $vgs4 $delta]
    set here [furrow::solve::eq15 $k $r $lambda1 $vgs1 $lambda2 $vdd $vgs4 $delta]
    set difference [expr {$vdd / $here * ($up - $down) / 2e-4}]
    set closed [furrow::solve::eq20 $k $r $lambda1 $vgs1 $lambda2 $vdd $vgs4 $delta]
    list [expr {$difference > 0.0}] [expr {[relative $closed $difference] < 0.02}]
} -result {1 1}

# SECOND SIMULATION AT ONE POINT
# The plain core of tests/fixtures/wmf_core.sp at tt and 1.5 V in ngspice.
set deck_dir [file join $scratch ngspice]
file mkdir $deck_dir
set channel [open [file join $root tests fixtures wmf_core.sp] r]
set deck [read $channel]
close $channel
set deck [string map [list ".lib @LIB@ @CORNER@" [furrow::kit::header [furrow::kit::get sky130] tt nom] \
    "meas dc s_max max sens from=1.2 to=1.8" \
    "meas dc s_max max sens from=1.2 to=1.8\nmeas dc i_out_15 find icore at=1.5\nmeas dc s_15 find sens at=1.5"] $deck]
set channel [open [file join $deck_dir deck.sp] w]
puts $channel $deck
close $channel
furrow::run::one_thread $deck_dir
set here [pwd]
cd $deck_dir
set ngspice_status [catch {exec ngspice -b deck.sp 2>@1} ngspice_output]
cd $here

proc measured {name} {
    if {![regexp "$name\\s+=\\s+(\\S+)" $::ngspice_output -> value] || ![furrow::fit::is_number $value]} {
        error "ngspice printed no $name"
    }
    return $value
}

test solve-against-ngspice {I_OUT and S of the plain core at tt and 1.5 V against ngspice} -body {
    set design [furrow::solve::load_design [file join $root tests cases plain_core.tcl]]
    set point [lindex [furrow::solve::sweep $fits $design 1.5 1.5 0.1 [furrow::solve::options $fits $design]] 0]
    set i_out [measured i_out_15]
    set s [measured s_15]
    list $ngspice_status [expr {[relative [dict get $point i_out] $i_out] < 0.03}] \
        [expr {$s > 0.0 && [relative [dict get $point s] $s] < 0.15}]
} -result {0 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
