package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow
set scratch [file join $root build tests fit]
file delete -force $scratch
file mkdir $scratch
set grid [furrow::kit::grid]
set u_t [furrow::ekv::thermal_voltage 27]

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

# SYNTHETIC SWEEP
# Plain EKV with known parameters, times (1 + clm (V_DS - 0.9)) for
# channel-length modulation, on the fitter's own grid.
set known [dict create u_t $u_t v_ref 0.9 vt0 0.42 n0 1.30 gamma 0.36 phi 0.80 is 2.0e-7 theta 0.15 n_ic 0.0]
set clm 0.05

proc synthetic {model clm} {
    set grid [furrow::kit::grid]
    set vgs [furrow::kit::points [dict get $grid vgs]]
    set vds [furrow::kit::points [dict get $grid vds]]
    set vsb [furrow::kit::points [dict get $grid vsb]]
    set currents {}
    foreach s $vsb {
        foreach d $vds {
            foreach g $vgs {
                lappend currents [expr {[lindex [furrow::ekv::core $model $g $d $s] 0] * (1.0 + $clm * ($d - 0.9))}]
            }
        }
    }
    return [dict create vgs $vgs vds $vds vsb $vsb columns [list $currents]]
}

# Index of a grid point in a sweep's flat list
proc point_index {sweep vgs vds vsb} {
    set n_vgs [llength [dict get $sweep vgs]]
    set n_vds [llength [dict get $sweep vds]]
    set i_vgs [lsearch -real [dict get $sweep vgs] $vgs]
    set i_vds [lsearch -real [dict get $sweep vds] $vds]
    set i_vsb [lsearch -real [dict get $sweep vsb] $vsb]
    expr {($i_vsb * $n_vds + $i_vds) * $n_vgs + $i_vgs}
}

proc scale_point {sweep index factor} {
    set column [lindex [dict get $sweep columns] 0]
    lset column $index [expr {[lindex $column $index] * $factor}]
    dict set sweep columns [list $column]
    return $sweep
}

# Writes a sweep as ngspice's wrdata would, with one current column
proc write_sweep {sweep path} {
    set channel [open $path w]
    set n_vgs [llength [dict get $sweep vgs]]
    set n_vds [llength [dict get $sweep vds]]
    set index 0
    set column [lindex [dict get $sweep columns] 0]
    foreach s [dict get $sweep vsb] {
        puts $channel " v-sweep v(b) v(d) vm1#branch"
        foreach d [dict get $sweep vds] {
            foreach g [dict get $sweep vgs] {
                puts $channel [format " %.8e %.8e %.8e %.8e" $g [expr {-$s}] $d [lindex $column $index]]
                incr index
            }
        }
    }
    close $channel
}

set sweep [synthetic $known $clm]
set recovered [furrow::fit::fit_mos $sweep 0 n 4 8 tt synthetic]

# The fitter's residuals are the EKV core written out; they must equal the core's to the last bit, in weak,
# moderate and strong inversion, at two V_SB and past the softplus cut-offs.
test fit-residuals-equal-core {log_residuals gives exactly ln(core / I) at every point} -body {
    set p {0.41 0.37 -0.2 -15.3 0.4 0.3}
    set model [furrow::fit::unpack $p 1.32 $u_t 0.9]
    set points {}
    set expected {}
    foreach {vgs vsb} {-2.0 0.0 -0.4 0.0 0.1 0.0 0.35 0.0 0.5 0.3 0.9 0.3 1.8 0.3 1.8 0.6 3.5 0.6} {
        set current 2.5e-8
        lappend points $vgs $vsb $current
        lappend expected [expr {log([lindex [furrow::ekv::core $model $vgs 0.9 $vsb] 0] / $current)}]
    }
    set residuals [furrow::fit::log_residuals $points 1.32 $u_t 0.9 $p]
    set unequal {}
    foreach a $residuals b $expected {
        if {$a != $b} {
            lappend unequal "$a != $b"
        }
    }
    set unequal
} -result {}

test fit-synthetic-recovery {the fitter recovers known EKV parameters} -body {
    list [expr {abs([dict get $recovered vt0] - 0.42) < 0.003}] \
        [expr {abs([dict get $recovered n0] / 1.30 - 1.0) < 0.02}] \
        [expr {abs([dict get $recovered gamma] / 0.36 - 1.0) < 0.03}] \
        [expr {abs([dict get $recovered is] / 2.0e-7 - 1.0) < 0.05}] \
        [expr {abs([dict get $recovered worst error]) < 0.005}]
} -result {1 1 1 1 1}

test fit-synthetic-lambda {the lambda table holds the known channel-length modulation} -body {
    # At V_SB = 0, ic = 1 and V_DS from 0.9 to 1.2 V the known lambda is clm / (1 + clm 0.15)
    set table [dict get $recovered lambda]
    set i_ic [lsearch -real [dict get $table ic] 1]
    set j [lsearch -real [dict get $table vds] 0.9]
    set lambda [lindex [dict get $table values] 0 $i_ic $j]
    expr {abs($lambda / ($clm / (1.0 + $clm * 0.15)) - 1.0) < 0.05}
} -result 1

# JUST PAST THE 5% LIMIT
# V_DS = 0.45 V is neither v_ref nor on the table's V_DS list, so a change there
# reaches neither the core fit nor the table, and the model error there is the change.
set probe [point_index $sweep 0.5 0.45 0.3]

# The fit of the clean sweep misses this point by about -0.1%, which adds to the change.
test fit-error-just-past-limit {a point that the model misses by 5.2% fails, naming it} -body {
    set bad [scale_point $sweep $probe [expr {1.0 / 1.053}]]
    catch {furrow::fit::fit_mos $bad 0 n 4 8 tt synthetic} message
    string match "*synthetic W=4 L=8 at tt*misses the simulated I_D by 5.2% at V_GS=0.5 V, V_DS=0.45 V, V_SB=0.3 V*" $message
} -result 1

test fit-error-just-inside-limit {a point that the model misses by 4.6% passes} -body {
    set near [scale_point $sweep $probe [expr {1.0 / 1.047}]]
    set result [furrow::fit::fit_mos $near 0 n 4 8 tt synthetic]
    list [dict get $result worst vgs] [dict get $result worst vds] [dict get $result worst vsb] \
        [expr {abs([dict get $result worst error] - 0.046) < 0.002}]
} -result {0.5 0.45 0.3 1}

test fit-error-below-limit-other-sign {a point that the model misses by -5.4% fails too} -body {
    set bad [scale_point $sweep $probe 1.056]
    catch {furrow::fit::fit_mos $bad 0 n 4 8 tt synthetic} message
    string match "*misses the simulated I_D by -5.4% at V_GS=0.5 V, V_DS=0.45 V, V_SB=0.3 V*" $message
} -result 1

# NGSPICE OUTPUT
set good_file [file join $scratch good.dat]
write_sweep $sweep $good_file
set probes {v(b) v(d) vm1#branch}

test fit-read-good {a well-formed sweep file reads back} -body {
    set back [furrow::fit::read_sweep $good_file $probes tt]
    expr {abs([lindex [dict get $back columns] 0 $probe] / [lindex [dict get $sweep columns] 0 $probe] - 1.0) < 1e-6}
} -result 1

proc garbled {name edit} {
    set channel [open $::good_file r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set lines [apply [list lines $edit] $lines]
    set path [file join $::scratch $name.dat]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test fit-read-empty {an empty sweep file fails} -body {
    set path [file join $scratch empty.dat]
    close [open $path w]
    catch {furrow::fit::read_sweep $path $probes tt} message
    string match "*no header*" $message
} -result 1

test fit-read-missing {a missing sweep file fails} -body {
    catch {furrow::fit::read_sweep [file join $scratch none.dat] $probes tt} message
    string match "*missing*" $message
} -result 1

test fit-read-text {a line holding text fails} -body {
    set path [garbled text {lset lines 100 " -3.9e-01 0.0 5.0e-02 garbage"; set lines}]
    catch {furrow::fit::read_sweep $path $probes tt} message
    string match "*line 101*garbage*" $message
} -result 1

test fit-read-nan {a nan current fails} -body {
    set path [garbled nan {lset lines 100 " -3.9e-01 0.0 5.0e-02 nan"; set lines}]
    catch {furrow::fit::read_sweep $path $probes tt} message
    string match "*line 101*nan*" $message
} -result 1

test fit-read-truncated {a file cut short fails} -body {
    set path [garbled truncated {lrange $lines 0 end-10}]
    catch {furrow::fit::read_sweep $path $probes tt} message
    string match "*points, expected*" $message
} -result 1

test fit-read-short-line {a line with a missing field fails} -body {
    set path [garbled short {lset lines 100 " -3.9e-01 0.0 5.0e-02"; set lines}]
    catch {furrow::fit::read_sweep $path $probes tt} message
    string match "*line 101*3 fields*" $message
} -result 1

test fit-read-wrong-header {a header naming other probes fails} -body {
    set path [garbled header {lset lines 0 " v-sweep v(b) v(d) vm2#branch"; set lines}]
    catch {furrow::fit::read_sweep $path $probes tt} message
    string match "*unexpected header*" $message
} -result 1

test fit-read-out-of-order {points out of order fail} -body {
    set path [garbled order {
        set swap [lindex $lines 10]
        lset lines 10 [lindex $lines 11]
        lset lines 11 $swap
        set lines
    }]
    catch {furrow::fit::read_sweep $path $probes tt} message
    string match "*out of order*" $message
} -result 1

# CORNERS AND KITS
test fit-unknown-corner {a corner that the kit does not have fails before any run} -body {
    lassign [furrow_command fit --corners tt,xx --run [file join $scratch run] --out [file join $scratch out]] status output
    list $status [string match "*unknown corner xx*" $output] [file exists [file join $scratch run tt]]
} -result {1 1 0}

test fit-unknown-kit {a kit that furrow does not know fails} -body {
    lassign [furrow_command fit --kit nokit] status output
    list $status [string match "*unknown kit nokit*" $output]
} -result {1 1}

test fit-missing-corner-output {a corner whose run left no output fails, naming the corner} -body {
    set dir [file join $scratch run_missing]
    furrow::fit::prepare_run sky130 ss $dir [file join $root fit sweep.sp]
    lassign [furrow_command fit-corner --corner ss --run $dir --out [file join $dir ss.tcl]] status output
    list $status [string match "*sweep at ss*missing*" $output] [file exists [file join $dir ss.tcl]]
} -result {1 1 0}

test fit-model-stops-ngspice {a kit model that fails ngspice's parameter check fails the corner, naming the device} -body {
    set dir [file join $scratch run_fatal]
    furrow::fit::prepare_run sky130 ff $dir [file join $root fit sweep.sp]
    set channel [open [file join $dir ngspice.out] w]
    puts $channel "Checking parameters for BSIM 4.5 model xm66:plowvt_model.36"
    puts $channel "Fatal: Pclm = -0.00733883 is not positive."
    close $channel
    lassign [furrow_command fit-corner --corner ff --run $dir --out [file join $dir ff.tcl]] status output
    list $status [string match "*ngspice stopped at corner ff on the kit's model of pfet_01v8_lvt W=0.56 L=20 (plowvt_model.36): Pclm*" $output]
} -result {1 1}

test fit-missing-fit-file {loading a corner with no fit file fails} -body {
    catch {furrow::fit::load $scratch ss} message
    string match "*no fits for corner ss*" $message
} -result 1

test fit-file-without-widths {a fit file with one width per device and no width level fails to load} -body {
    set dir [file join $scratch old_format]
    file mkdir $dir
    set channel [open [file join $dir tt.tcl] w]
    puts $channel {set fit {kit sky130 corner tt mos {nfet_01v8_lvt {polarity n w 4 lengths {8 {vt0 0.4}}}}}}
    close $channel
    catch {furrow::fit::load $dir tt} message
    string match "*holds no widths for nfet_01v8_lvt, so it is an older fit file*" $message
} -result 1

test fit-unknown-option {an unknown option fails} -body {
    lassign [furrow_command fit --corner tt] status output
    list $status [string match "*unknown option --corner*" $output]
} -result {1 1}

# WIDTH PICKER
# A made-up model file: one subcircuit with its bins written as the kit writes
# them (continuation lines, widths in m), and another subcircuit whose bins
# must not count.
proc model_file {name bins {extra {}}} {
    set lines [list "* made-up bins" ".subckt other_fet d g s b" ".model other_model.1 nmos" \
        "+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 2.5E-7 wmax = 9E-7" ".ends other_fet" \
        ".subckt test_fet d g s b mult=1"]
    set index 0
    foreach bin $bins {
        lassign $bin wmin wmax
        incr index
        lappend lines ".model test_model.$index nmos" \
            "+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = [expr {$wmin * 1e-6}]" \
            "+ wmax = [expr {$wmax * 1e-6}] version = 4.5"
    }
    lappend lines {*}$extra ".ends test_fet"
    set path [file join $::scratch $name.spice]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc picked {bins span} {
    set bins [furrow::kit::width_bins [model_file picked $bins] test_fet]
    furrow::kit::pick_widths $bins $span 2.0
}

set kit_bins {{0.42 1} {1 3} {3 5} {5 7} {7 1010}}

test fit-widths-rule {the span's ends, every bin edge inside it and the middle of every bin wider than a factor 2} -body {
    picked $kit_bins {0.42 20}
} -result {0.42 0.65 1 1.73 3 5 7 11.83 20}

test fit-widths-bins-in-any-order {bins listed from the widest down give the same widths} -body {
    picked [lreverse $kit_bins] {0.42 20}
} -result {0.42 0.65 1 1.73 3 5 7 11.83 20}

test fit-widths-other-subcircuit {the bins of another subcircuit in the file do not count} -body {
    furrow::kit::width_bins [model_file other $kit_bins] test_fet
} -result {{0.42 1.0} {1.0 3.0} {3.0 5.0} {5.0 7.0} {7.0 1010.0}}

test fit-widths-ratio-two {a bin of exactly a factor 2 is not split} -body {
    picked {{1 2} {2 4} {4 10}} {1 4}
} -result {1 2 4}

test fit-widths-ratio-past-two {an interval just over a factor 2 gets its middle} -body {
    picked {{1 2} {2 4.1} {4.1 10}} {1 4.1}
} -result {1 2 2.86 4.1}

test fit-widths-end-on-edge {a span ending on bin edges takes each edge once} -body {
    picked $kit_bins {1 3}
} -result {1 1.73 3}

test fit-widths-end-inside-bin {a span ending inside a bin takes its ends and the edges between} -body {
    picked $kit_bins {4 6}
} -result {4 5 6}

test fit-widths-single {a span of one width gives that width} -body {
    picked $kit_bins {5 5}
} -result 5

test fit-widths-bottom {a span from the lowest wmin passes and one just below it fails} -body {
    catch {picked $kit_bins {0.41 1}} message
    list [lindex [picked $kit_bins {0.42 1}] 0] [string match "*width span 0.41 to 1 um leaves the kit's bins, 0.42 to 1010*" $message]
} -result {0.42 1}

test fit-widths-top {a span up to the highest wmax passes and one just past it fails} -body {
    catch {picked $kit_bins {7 1010.01}} message
    list [lindex [picked $kit_bins {7 1010}] end] [string match "*width span 7 to 1010.01 um leaves the kit's bins*" $message]
} -result {1010 1}

test fit-widths-above {an edge listed as fitted above it moves up by 0.01 um before the middles are placed} -body {
    set bins [furrow::kit::width_bins [model_file picked $kit_bins] test_fet]
    furrow::kit::pick_widths $bins {0.42 20} 2.0 {1}
} -result {0.42 0.65 1.01 1.74 3 5 7 11.83 20}

test fit-widths-above-no-edge {a width listed as fitted above it that is no edge inside the span fails} -body {
    set bins [furrow::kit::width_bins [model_file picked $kit_bins] test_fet]
    catch {furrow::kit::pick_widths $bins {1 20} 2.0 {1}} message
    string match "*1 um is listed to be fitted above it, but it is no bin edge inside the span 1 to 20 um*" $message
} -result 1

test fit-widths-gap {bins that leave a gap inside the span fail, naming it} -body {
    catch {picked {{0.42 1} {1.5 3}} {0.5 2}} message
    string match "*no bin of the kit models W from 1.0 to 1.5 um*" $message
} -result 1

test fit-widths-gap-outside-span {a gap outside the span does not matter} -body {
    picked {{0.42 1} {1.5 3}} {1.5 2}
} -result {1.5 2}

test fit-widths-missing-file {a missing model file fails} -body {
    catch {furrow::kit::width_bins [file join $scratch none.spice] test_fet} message
    string match "*model file*none.spice is missing*" $message
} -result 1

test fit-widths-no-subcircuit {a model file without the subcircuit fails} -body {
    catch {furrow::kit::width_bins [model_file no_subckt $kit_bins] missing_fet} message
    string match "*has no subcircuit missing_fet*" $message
} -result 1

test fit-widths-no-models {a subcircuit with no binned model fails} -body {
    catch {furrow::kit::width_bins [model_file empty {}] test_fet} message
    string match "*test_fet holds no binned model*" $message
} -result 1

test fit-widths-garbled-value {a wmin that is no number fails, naming the model} -body {
    set path [model_file garbled {} [list ".model test_model.9 nmos" "+ wmin = 4.2E-7x wmax = 1E-6"]]
    catch {furrow::kit::width_bins $path test_fet} message
    string match "*model test_model.9 of test_fet has wmin = 4.2E-7x, not a number*" $message
} -result 1

test fit-widths-no-wmax {a model with wmin and no wmax fails} -body {
    set path [model_file no_wmax {} [list ".model test_model.9 nmos" "+ wmin = 4.2E-7 lmin = 1E-6"]]
    catch {furrow::kit::width_bins $path test_fet} message
    string match "*model test_model.9 of test_fet has no wmax*" $message
} -result 1

test fit-widths-reversed-bin {a model whose wmin is not below its wmax fails} -body {
    set path [model_file reversed {{1 0.42}}]
    catch {furrow::kit::width_bins $path test_fet} message
    string match "*model test_model.1 of test_fet has wmin 1.0 um and wmax 0.42 um*" $message
} -result 1

test fit-widths-kit {the kit's tt section models nfet_01v8_lvt in a file whose bins give the committed widths} -body {
    set kit [furrow::kit::get sky130]
    set fitted [lsort -real [dict keys [dict get [furrow::fit::load [file join $root fits sky130] tt] mos nfet_01v8_lvt widths]]]
    list [file tail [furrow::kit::model_file $kit tt nfet_01v8_lvt]] \
        [expr {[furrow::kit::widths $kit tt nfet_01v8_lvt] eq $fitted}]
} -result {models_fet.spice 1}

# RESISTOR AND PAIRS
# A line through R = 100 + 3000 L, with the point at L = 4 moved. The largest
# residual after the fit is found here by a second least-squares sum.
proc largest_residual {pairs} {
    set xs {}
    set ys {}
    foreach {x y} $pairs {
        lappend xs $x
        lappend ys $y
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double([llength $ys])}]
    set top 0.0
    set bottom 0.0
    foreach x $xs y $ys {
        set top [expr {$top + ($x - $mean_x) * ($y - $mean_y)}]
        set bottom [expr {$bottom + ($x - $mean_x) ** 2}]
    }
    set slope [expr {$top / $bottom}]
    set largest 0.0
    foreach x $xs y $ys {
        set residual [expr {($mean_y + $slope * ($x - $mean_x)) / $y - 1.0}]
        set largest [expr {max($largest, abs($residual))}]
    }
    return $largest
}

proc moved_line {factor} {
    set pairs {}
    foreach l {2 4 8 16} {
        set r [expr {100.0 + 3000.0 * $l}]
        if {$l == 4} {
            set r [expr {$r * $factor}]
        }
        lappend pairs $l $r
    }
    return $pairs
}

# Factor that puts the largest residual at target
proc factor_for {target} {
    set low 1.0
    set high 1.2
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[largest_residual [moved_line $middle]] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

test fit-res-line {an exact line gives back its length and end terms} -body {
    set result [furrow::fit::fit_res [dict create 0.69 [moved_line 1.0]] 0.1 tt res]
    list [dict get $result 0.69 r_length] [dict get $result 0.69 r_ends] [dict get $result 0.69 head]
} -result {3000 100 50}

test fit-res-just-past-limit {a resistor 1.05% off its fitted line fails} -body {
    set pairs [moved_line [factor_for 0.0105]]
    catch {furrow::fit::fit_res [dict create 0.69 $pairs] 0.1 tt res} message
    string match "*misses the simulated R by*" $message
} -result 1

test fit-res-just-inside-limit {a resistor 0.95% off its fitted line passes} -body {
    set pairs [moved_line [factor_for 0.0095]]
    dict exists [furrow::fit::fit_res [dict create 0.69 $pairs] 0.1 tt res] 0.69 r_length
} -result 1

test fit-pairs-sigma {A_VT is the sample sigma times sqrt(W L)} -body {
    set values {}
    for {set i 0} {$i < 20} {incr i} {
        lappend values [expr {$i % 2 ? 0.003 : -0.003}]
    }
    # Sample sigma of twenty values of +-3 mV is 3 mV sqrt(20 / 19)
    set result [furrow::fit::fit_pairs $values 4 2 pair tt]
    expr {abs([dict get $result avt] / (0.003 * sqrt(20.0 / 19.0) * sqrt(8.0)) - 1.0) < 1e-4}
} -result 1

test fit-pairs-few {fewer than ten pair samples fail} -body {
    catch {furrow::fit::fit_pairs {0.001 -0.001 0.002} 4 2 pair tt} message
    string match "*only 3 pair samples*" $message
} -result 1

test fit-pairs-flat {pairs with no spread fail} -body {
    catch {furrow::fit::fit_pairs [lrepeat 20 0.001] 4 2 pair tt} message
    string match "*no mismatch*" $message
} -result 1

# RUNNER
test fit-runner-failure {a job that exits non-zero is reported with its last line} -body {
    set failures [furrow::run::batch [list [list one $scratch {sh -c "echo first; echo broken >&2; exit 3"}] \
        [list two $scratch {sh -c "exit 0"}]] 2]
    set failures
} -result {one broken}

test fit-runner-missing-program {a program that does not exist is reported} -body {
    set failures [furrow::run::batch [list [list one $scratch {no_such_program_here}]] 1]
    list [llength $failures] [lindex $failures 0]
} -result {2 one}

# SECOND SIMULATION AT ONE POINT
# nfet_01v8_lvt at W = 5 um and L = 8 um and the trim switch at tt, from the committed fits.
set fits [furrow::fit::load [file join $root fits sky130] tt]
set model [furrow::fit::model $fits nfet_01v8_lvt 5 8]
set point_dir [file join $scratch point]
file mkdir $point_dir
set channel [open [file join $point_dir corner.lib] w]
puts -nonewline $channel [furrow::kit::header [furrow::kit::get sky130] tt nom]
close $channel
file copy -force [file join $root tests cases fit_point.sp] $point_dir
furrow::run::one_thread $point_dir
set here [pwd]
cd $point_dir
set point_status [catch {exec ngspice -b fit_point.sp -o ngspice.out} point_message]
cd $here

proc point_column {name column} {
    set rows [furrow::fit::read_table [file join $::point_dir $name.dat] {v-sweep i(vm) i(vs)} "point check"]
    set vgs {}
    set values {}
    foreach row $rows {
        lappend vgs [lindex $row 0]
        lappend values [lindex $row $column]
    }
    list $vgs $values
}

# V_GS at which the simulated current crosses target
proc gate_at {name current} {
    lassign [point_column $name 1] vgs values
    set logs [lmap value $values {expr {log(max($value, 1e-30))}}]
    set target [expr {log($current)}]
    for {set i 1} {$i < [llength $logs]} {incr i} {
        if {[lindex $logs $i] >= $target} {
            set fraction [expr {($target - [lindex $logs $i-1]) / ([lindex $logs $i] - [lindex $logs $i-1])}]
            return [expr {[lindex $vgs $i-1] + $fraction * ([lindex $vgs $i] - [lindex $vgs $i-1])}]
        }
    }
    error "the simulated current never reaches $current A"
}

# V_GS at which the fitted core carries current at v_ref
proc model_gate {model current vsb} {
    set low -0.4
    set high 1.8
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [furrow::ekv::core $model $middle 0.9 $vsb] 0] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

test fit-point-runs {the point-check deck runs} -body {
    list $point_status [file exists [file join $point_dir vds106.dat]]
} -result {0 1}

test fit-point-threshold {V_T against a constant-current extraction} -body {
    # The core's current at V_GS = V_T, found again in ngspice's sweep
    set current [lindex [furrow::ekv::core $model [dict get $model vt0] 0.9 0.0] 0]
    set simulated [gate_at vsb0 $current]
    expr {abs($simulated - [dict get $model vt0]) < 0.003}
} -result 1

test fit-point-slope {n0 against the steepest subthreshold slope of a 1 mV sweep} -body {
    lassign [point_column vsb0 1] vgs values
    set steepest 0.0
    for {set i 1} {$i < [llength $values] - 1} {incr i} {
        set below [lindex $values $i-1]
        set above [lindex $values $i+1]
        if {$below < 1e-10 || $above > 1e-6} {
            continue
        }
        set slope [expr {(log($above) - log($below)) / ([lindex $vgs $i+1] - [lindex $vgs $i-1])}]
        set steepest [expr {max($steepest, $slope)}]
    }
    expr {abs([dict get $model n0] * $::u_t * $steepest - 1.0) < 0.02}
} -result 1

test fit-point-body {body effect against the simulated V_GS shift from V_SB 0 to 0.1 V} -body {
    set simulated [expr {[gate_at vsb1 10e-9] - [gate_at vsb0 10e-9]}]
    set predicted [expr {[model_gate $model 10e-9 0.1] - [model_gate $model 10e-9 0.0]}]
    list [expr {$simulated > 0.01}] [expr {abs($predicted / $simulated - 1.0) < 0.1}]
} -result {1 1}

test fit-point-between-grid {the model between V_SB grid values, at V_SB 0.05 V and V_DS 0.5 V} -body {
    # The fitter's check reads only the grid, so this is a point that it never saw
    lassign [point_column between 1] vgs values
    set worst 0.0
    set count 0
    foreach v $vgs current $values {
        if {$current < 5e-9 || $current > 2e-6 || abs($v * 100.0 - round($v * 100.0)) > 1e-6} {
            continue
        }
        incr count
        set error [expr {[furrow::ekv::drain_current $model $v 0.5 0.05] / $current - 1.0}]
        set worst [expr {max($worst, abs($error))}]
    }
    list [expr {$count > 20}] [expr {$worst < 0.05}]
} -result {1 1}

test fit-point-lambda {the lambda table against d ln I / d V_DS at 1.05 V} -body {
    set table [dict get $model lambda]
    set i_ic [lsearch -real [dict get $table ic] 1]
    set vgs [furrow::ekv::gate_for_ic $model 1 0.0 -0.4 1.8]
    lassign [point_column vds104 1] grid low
    lassign [point_column vds106 1] grid high
    set simulated [expr {(log([furrow::fit::interpolate $grid $high $vgs]) - log([furrow::fit::interpolate $grid $low $vgs])) / 0.02}]
    set fitted [lindex [dict get $table values] 0 $i_ic [lsearch -real [dict get $table vds] 0.9]]
    list [expr {$simulated > 0.0}] [expr {abs($fitted / $simulated - 1.0) < 0.1}]
} -result {1 1}

test fit-point-switch {switch R_on against a run at 5 mV} -body {
    lassign [point_column vsb0 2] vgs values
    set simulated [expr {0.005 / abs([furrow::fit::interpolate $vgs $values 1.8])}]
    set switch [dict get $fits switch nfet_01v8]
    set fitted [lindex [dict get $switch r_on] 0 [lsearch -real [dict get $switch vgs] 1.8]]
    expr {abs($fitted / $simulated - 1.0) < 0.02}
} -result 1

# HAND CALCULATIONS
test fit-hand-resistor {res_xhigh_po at W = 0.69 um against the kit's equations} -body {
    # Body 2000 Ohm/sq over W - 0.056 um and L - 0.0592 um, each head 188.2 / (W_eff + 1.41) Ohm
    set width_effective [expr {0.69 - 0.056}]
    set per_length [expr {2000.0 / $width_effective}]
    set ends [expr {2.0 * 188.2 / ($width_effective + 1.41) - $per_length * 0.0592}]
    set fitted [dict get $fits res res_xhigh_po 0.69]
    list [expr {abs([dict get $fitted r_length] / $per_length - 1.0) < 0.005}] \
        [expr {abs([dict get $fitted r_ends] - $ends) < 5.0}]
} -result {1 1}

test fit-hand-avt {A_VT against the kit's mismatch parameters} -body {
    # A pair differs by sqrt(2) times one device's sigma: 5.456 mV um (n) and 10.89 mV um (p)
    # per device in the kit, and 1.37 * 6.0 mV um * (0.026 * 10 / W + 0.974) for the native.
    # Two hundred samples estimate sigma to about 5%.
    set native [expr {sqrt(2.0) * 1.37 * 6.0e-3 * (0.026 * 10.0 / 5.0 + 0.974)}]
    list [expr {abs([dict get $fits avt nfet_01v8_lvt avt] / (sqrt(2.0) * 5.456e-3) - 1.0) < 0.15}] \
        [expr {abs([dict get $fits avt pfet_01v8_lvt avt] / (sqrt(2.0) * 10.89e-3) - 1.0) < 0.15}] \
        [expr {abs([dict get $fits avt nfet_03v3_nvt avt] / $native - 1.0) < 0.15}]
} -result {1 1 1}

# REPRODUCTION
test fit-reproduces-committed {furrow fit at tt writes the committed fits/sky130/tt.tcl} -body {
    set out [file join $scratch out]
    lassign [furrow_command fit --corners tt --run [file join $scratch run_tt] --out $out --jobs 1] status output
    set channel [open [file join $out tt.tcl] r]
    set fresh [read $channel]
    close $channel
    set channel [open [file join $root fits sky130 tt.tcl] r]
    set committed [read $channel]
    close $channel
    list $status [expr {$fresh eq $committed}]
} -result {0 1}

cleanupTests
