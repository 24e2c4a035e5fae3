package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] harness.tcl]

# STARTUP HAND CALCULATIONS
# Supply of each start-up run, as time and fraction of vdd pairs held after the last pair, and the time at
# which the run is read. The uic runs have the supply up from the start.
set startup_runs [dict create \
    uic_ratio {200e-6 {0 1}} \
    ramp_10u_ratio {210e-6 {0 0 10e-6 1}}]

# The dip chain of benches/wmf_ref/startup_long.sp: names, levels in volts and hold times
set chain_dips {
    dip_0v0_10u 0 10e-6 dip_0v2_10u 0.2 10e-6 dip_0v4_10u 0.4 10e-6 dip_0v6_10u 0.6 10e-6
    dip_0v0_100u 0 100e-6 dip_0v2_100u 0.2 100e-6 dip_0v4_100u 0.4 100e-6 dip_0v6_100u 0.6 100e-6
    dip_0v2_1m 0.2 1e-3
}
set chain_gap 80e-6

# Supply of the chain as time and fraction pairs, and the start of each return ramp by name
proc chain_supply {vdd} {
    global chain_dips chain_gap
    set points {0 0 10e-6 1}
    set returns {}
    set start 200e-6
    foreach {name level hold} $chain_dips {
        set back [expr {$start + 1e-6 + $hold}]
        lappend points $start 1 [expr {$start + 1e-6}] [expr {$level / $vdd}] $back [expr {$level / $vdd}] \
            [expr {$back + 10e-6}] 1
        dict set returns $name $back
        set start [expr {$back + $chain_gap}]
    }
    list $points $returns
}

lassign [chain_supply 1.8] chain_points chain_returns
set long_runs [dict create \
    half_ratio {50e-6 {0 1}} \
    ramp_1m_ratio {1.2e-3 {0 0 1e-3 1}} \
    ramp_10m_ratio {10.2e-3 {0 0 10e-3 1}}]
dict for {name back} $chain_returns {
    dict set long_runs ${name}_ratio [list [expr {$back + 50e-6}] $chain_points]
}

# A first-order lag of time constant tau, starting at 0, behind a piecewise linear target. On a segment from
# a with slope m the lag is a + m t - m tau + (y0 - a + m tau) exp(-t / tau).
proc lag {tau points t_end} {
    lappend points $t_end [lindex $points end]
    set output 0.0
    foreach {t0 a} [lrange $points 0 end-2] {t1 b} [lrange $points 2 end] {
        if {$t0 >= $t_end} {
            break
        }
        if {$t1 <= $t0} {
            continue
        }
        set slope [expr {($b - $a) / ($t1 - $t0)}]
        set span [expr {min($t1, $t_end) - $t0}]
        set output [expr {$a + $slope * ($span - $tau) + ($output - $a + $slope * $tau) * exp(-$span / $tau)}]
    }
    return $output
}

# Ratios of a core whose isnk0 lags the supply by one RC
proc rc_ratios {tau {runs startup_runs}} {
    upvar #0 $runs table
    dict map {name run} $table {
        lag $tau [lindex $run 1] [lindex $run 0]
    }
}

# Time from start at which the lag behind the supply of points crosses 0.9, by bisection; the lag rises
# through the window
proc lag_t90 {tau points start} {
    set low $start
    set high [expr {$start + $::chain_gap}]
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[lag $tau $points $middle] < 0.9} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($middle - $start) * 1e6}
}

# Time at which the lag behind a 0 to 1 ramp reaches 0.9, valid when that is after the ramp.
proc ramp_t90 {tau ramp} {
    expr {$tau * log(10 * $tau / $ramp * (exp($ramp / $tau) - 1))}
}

proc tau_for_t90 {target ramp} {
    set low 1e-7
    set high 1e-3
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[ramp_t90 $middle $ramp] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $middle
}

# Ratios expected at 0 are compared within 1e-3 of the operating current, all others within 0.5%.
proc startup_near {figures expected} {
    set problems {}
    dict for {name value} $expected {
        if {$value == 0} {
            lappend problems {*}[bench::within $figures $name -1e-3 1e-3]
        } else {
            lappend problems {*}[bench::near $figures $name $value 0.005]
        }
    }
    return $problems
}

# TRIM HAND CALCULATION
# The stand-in's isnk0 is k / (offset + 31 - weighted code). Returns the four trim figures in percent and
# ratios over codes 0 to 31.
proc trim_figures {offset weights} {
    set currents {}
    for {set code 0} {$code < 32} {incr code} {
        set weighted 0
        foreach weight $weights bit {4 3 2 1 0} {
            incr weighted [expr {$weight * (($code >> $bit) & 1)}]
        }
        lappend currents [expr {1.0 / ($offset + 31 - $weighted)}]
    }
    set steps {}
    for {set code 1} {$code < 32} {incr code} {
        lappend steps [expr {([lindex $currents $code] / [lindex $currents $code-1] - 1) * 100}]
    }
    set steps [lsort -real $steps]
    list [expr {[lindex $currents 0] / [lindex $currents 16]}] \
        [expr {[lindex $currents 31] / [lindex $currents 16]}] \
        [lindex $steps 0] [lindex $steps end]
}

set dc_figures {i_out_min_na i_out_max_na s_max i_vdd_ua}
set startup_figures {i_op_na uic_ratio ramp_10u_ratio zero_ratio_min}
set long_figures [concat {i_op_na held_ratio held_j_v half_ratio ramp_1m_ratio ramp_10m_ratio zero_ratio_min} \
    [lmap {name level hold} $chain_dips {string cat $name _ratio}]]

# HARNESS
test harness-ngspice-missing {a simulator missing from PATH fails the run} -setup {
    set saved $bench::simulator
    set bench::simulator ngspice_not_on_this_path
} -body {
    bench::run dc outputs -expect $dc_figures
} -cleanup {
    set bench::simulator $saved
} -returnCodes error -match glob -result {*not found on PATH*}

test harness-stand-in-missing {an include of a stand-in that does not exist fails the run} -body {
    bench::run dc no_such_stand_in -expect $dc_figures
} -returnCodes error -match glob -result {*exited with status 1*}

test harness-netlist-error {a netlist error in the stand-in fails the run} -body {
    bench::run dc garbled -expect $dc_figures
} -returnCodes error -match glob -result {*exited with status 1*}

test harness-missing-port {a stand-in with one port short fails the run} -body {
    bench::run dc missing_port -expect $dc_figures
} -returnCodes error -match glob -result {*exited with status 1*}

# ngspice exits 0 here, so the Error line is what fails the run.
test harness-floating-output {an output left open inside the stand-in fails the run} -body {
    bench::run dc floating -expect $dc_figures
} -returnCodes error -match glob -result {*reported "Error: argument out of range for divide"*}

test harness-figure-missing {a figure the deck does not print fails the run} -body {
    bench::run dc outputs -expect [linsert $dc_figures end t90_us]
} -returnCodes error -match glob -result {*printed no t90_us*}

test harness-number-check {nan and inf are not figures} -body {
    lmap text {nan -nan inf -inf 1.000000e+02 -1.5e-03 0.000000e+00 abc} {bench::is_number $text}
} -result {0 0 0 0 1 1 1 0}

# DC
test dc-order-rising {lowest output on isrc0, highest on isnk1} -body {
    set figures [bench::run dc outputs -expect $dc_figures -param {
        i_src0 90n i_src1 95n i_snk0 100n i_snk1 110n i_quiescent 5u
    }]
    # Sources are fed from vdd: 5 + 0.090 + 0.095 uA.
    concat [bench::near $figures i_out_min_na 90 0.005] \
        [bench::near $figures i_out_max_na 110 0.005] \
        [bench::within $figures s_max 0 1e-6] \
        [bench::near $figures i_vdd_ua 5.185 0.005]
} -result {}

test dc-order-falling {lowest output on isnk1, highest on isrc0} -body {
    set figures [bench::run dc outputs -expect $dc_figures -param {
        i_src0 110n i_src1 100n i_snk0 95n i_snk1 90n i_quiescent 2u
    }]
    # 2 + 0.110 + 0.100 uA
    concat [bench::near $figures i_out_min_na 90 0.005] \
        [bench::near $figures i_out_max_na 110 0.005] \
        [bench::near $figures i_vdd_ua 2.21 0.005]
} -result {}

# UNSETTLED POINTS
# A point whose outputs jump at one supply is what gmin stepping leaves when it settles on a false solution.
# The bench tries three settings, and since the stand-in's point is false at all of them, the run must fail.
test dc-unsettled-point {a point 4% above its neighbours fails the run at every setting, with no figure} -body {
    bench::run dc dc_unsettled -expect $dc_figures -param {spike 0.04}
} -returnCodes error -match glob -result {*exited with status 1*}

test dc-unsettled-just-past {a step of 2.1% of the largest current between two points fails the run} -body {
    # The mean jumps from 100 to 102.1 nA and back, a step of 2.1 / 102.1 = 2.06% of the largest.
    bench::run dc dc_unsettled -expect $dc_figures -param {spike 0.021}
} -returnCodes error -match glob -result {*exited with status 1*}

test dc-settled-just-inside {a step of 1.9% of the largest current passes and is measured} -body {
    set figures [bench::run dc dc_unsettled -expect [linsert $dc_figures end sweep_attempts] -param {spike 0.019}]
    concat [bench::near $figures i_out_max_na 101.9 0.001] [bench::near $figures sweep_attempts 1 1e-9]
} -result {}

test dc-unsettled-s-below {s at -2 mV fails the run} -body {
    bench::run dc dc_unsettled -expect $dc_figures -param {s_volts -2m}
} -returnCodes error -match glob -result {*exited with status 1*}

test dc-settled-s-inside {s at -0.5 mV passes} -body {
    set figures [bench::run dc dc_unsettled -expect $dc_figures -param {s_volts -0.5m}]
    bench::near $figures i_out_min_na 100 0.001
} -result {}

test dc-sensitivity-sink {largest sensitivity on isnk1} -body {
    set figures [bench::run dc outputs -expect $dc_figures -param {
        k_src0 0.01 k_src1 0.02 k_snk0 0.03 k_snk1 0.05
    }]
    # S = vdd k / (1 + k (vdd - 1.5)) is largest at 1.8 V for k > 0. Outputs span 100 (1 - 0.05 * 0.3) nA at
    # 1.2 V to 100 (1 + 0.05 * 0.3) nA at 1.8 V, both on isnk1. Supply current at 1.8 V is
    # 5 + 0.1 (1 + 0.01 * 0.3) + 0.1 (1 + 0.02 * 0.3) uA.
    concat [bench::near $figures s_max [expr {1.8 * 0.05 / (1 + 0.05 * 0.3)}] 0.01] \
        [bench::near $figures i_out_min_na 98.5 0.005] \
        [bench::near $figures i_out_max_na 101.5 0.005] \
        [bench::near $figures i_vdd_ua [expr {5 + 0.1 * 1.003 + 0.1 * 1.006}] 0.005]
} -result {}

test dc-sensitivity-source {largest sensitivity on isrc0, with a falling current} -body {
    set figures [bench::run dc outputs -expect $dc_figures -param {
        k_src0 -0.08 k_src1 0.01 k_snk0 0.02 k_snk1 0.03
    }]
    # |S| on isrc0 peaks at 1.8 V: 1.8 * 0.08 / (1 - 0.08 * 0.3). isrc0 also holds both extremes, 100 (1 - 0.024)
    # nA at 1.8 V and 100 (1 + 0.024) nA at 1.2 V.
    concat [bench::near $figures s_max [expr {1.8 * 0.08 / (1 - 0.08 * 0.3)}] 0.01] \
        [bench::near $figures i_out_min_na 97.6 0.005] \
        [bench::near $figures i_out_max_na 102.4 0.005]
} -result {}

# MC
test mc-outputs {each output under its own name} -body {
    set figures [bench::run mc outputs -expect {i_src0_na i_src1_na i_snk0_na i_snk1_na} -param {
        i_src0 91n i_src1 97n i_snk0 103n i_snk1 109n
    }]
    concat [bench::near $figures i_src0_na 91 0.005] \
        [bench::near $figures i_src1_na 97 0.005] \
        [bench::near $figures i_snk0_na 103 0.005] \
        [bench::near $figures i_snk1_na 109 0.005]
} -result {}

# TEMPCO
set tempco_figures {ppm_per_c i_cold_na i_hot_na}

test tempco-rising {current rising 0.1%/C, highest at 125 C} -body {
    set figures [bench::run tempco tempco -expect $tempco_figures -param {slope 1e-3}]
    # 100 (1 - 0.065) nA at -40 C, 100 (1 + 0.1) nA at 125 C, 100 nA at 25 C
    concat [bench::near $figures ppm_per_c [expr {(110 - 93.5) / 100 / 165 * 1e6}] 0.005] \
        [bench::near $figures i_cold_na 93.5 0.005] \
        [bench::near $figures i_hot_na 110 0.005]
} -result {}

test tempco-falling {current falling 0.1%/C, highest at -40 C} -body {
    set figures [bench::run tempco tempco -expect $tempco_figures -param {slope -1e-3}]
    concat [bench::near $figures ppm_per_c [expr {(106.5 - 90) / 100 / 165 * 1e6}] 0.005] \
        [bench::near $figures i_cold_na 106.5 0.005] \
        [bench::near $figures i_hot_na 90 0.005]
} -result {}

test tempco-curved {parabola with its vertex at 28 C} -body {
    set figures [bench::run tempco tempco -expect $tempco_figures -param {
        curvature 1e-5 t_vertex 28
    }]
    # Lowest step 30 C: 1 + 4e-5, 25 C: 1 + 9e-5, 125 C: 1 + 97^2 * 1e-5, -40 C: 1 + 68^2 * 1e-5, times 100 nA.
    set low [expr {100 * (1 + 4e-5)}]
    set room [expr {100 * (1 + 9e-5)}]
    set hot [expr {100 * (1 + 97 * 97 * 1e-5)}]
    set cold [expr {100 * (1 + 68 * 68 * 1e-5)}]
    concat [bench::near $figures ppm_per_c [expr {($hot - $low) / $room / 165 * 1e6}] 0.005] \
        [bench::near $figures i_cold_na $cold 0.005] \
        [bench::near $figures i_hot_na $hot 0.005]
} -result {}

# TRIM
set trim_figures {trim_ratio_low trim_ratio_high trim_step_min_pct trim_step_max_pct}

test trim-monotonic {isnk0 = 2.5u / (41 - code)} -body {
    set figures [bench::run trim trim -expect $trim_figures -param {k_trim 2.5u offset 10}]
    # Code 0: 1/41, code 16: 1/25, code 31: 1/10. Steps 100 / (41 - code) percent, smallest into code 1,
    # largest into code 31.
    concat [bench::near $figures trim_ratio_low [expr {25.0 / 41}] 0.005] \
        [bench::near $figures trim_ratio_high 2.5 0.005] \
        [bench::near $figures trim_step_min_pct 2.5 0.005] \
        [bench::near $figures trim_step_max_pct 10 0.005]
} -result {}

test trim-monotonic-hand {hand figures agree with the closed form} -body {
    lmap value [trim_figures 10 {16 8 4 2 1}] {format %.4f $value}
} -result {0.6098 2.5000 2.5000 10.0000}

test trim-bits-exchanged {bits 2 and 3 exchanged give a falling step} -body {
    set figures [bench::run trim trim -expect $trim_figures -param {k_trim 2.5u offset 10 w3 4 w2 8}]
    # Worst fall 23 to 24, weighted 27 to 20: 14 / 21 - 1. Worst rise 27 to 28, weighted 23 to 28: 18 / 13 - 1.
    # Codes 0, 16 and 31 keep their weights.
    concat [bench::near $figures trim_ratio_low [expr {25.0 / 41}] 0.005] \
        [bench::near $figures trim_ratio_high 2.5 0.005] \
        [bench::near $figures trim_step_min_pct [expr {(14.0 / 21 - 1) * 100}] 0.005] \
        [bench::near $figures trim_step_max_pct [expr {(18.0 / 13 - 1) * 100}] 0.005] \
        [bench::within $figures trim_step_min_pct -100 0]
} -result {}

test trim-bits-exchanged-hand {hand figures agree with the exchanged weights} -body {
    lmap value [trim_figures 10 {16 4 8 2 1}] {format %.4f $value}
} -result {0.6098 2.5000 -33.3333 38.4615}

# STARTUP
test startup-rc-fast {RC core, 90% at 20 us, both runs at their operating current} -body {
    set tau [tau_for_t90 20e-6 10e-6]
    set figures [bench::run startup startup_rc -expect [linsert $startup_figures end t90_us] \
        -param [list tau $tau]]
    set expected [rc_ratios $tau]
    concat [bench::near $figures i_op_na 100 0.005] \
        [bench::near $figures t90_us 20 0.005] \
        [startup_near $figures $expected] \
        [bench::near $figures zero_ratio_min [tcl::mathfunc::min {*}[dict values $expected]] 0.005]
} -result {}

test startup-rc-limit {RC core, 90% just past the 50 us limit} -body {
    set tau [tau_for_t90 50.5e-6 10e-6]
    set figures [bench::run startup startup_rc -expect [linsert $startup_figures end t90_us] \
        -param [list tau $tau]]
    concat [bench::near $figures t90_us 50.5 0.001] \
        [bench::within $figures t90_us 50.0 51.0]
} -result {}

test startup-rc-slow {RC core of 200 us, lowest on the uic run, no t90_us} -body {
    set figures [bench::run startup startup_rc -expect $startup_figures -param {tau 200u}]
    # uic run 1 - exp(-1) = 0.6321. The 10 us ramp run ends 10 us later at 0.6412, below 90%.
    set expected [rc_ratios 200e-6]
    concat [startup_near $figures $expected] \
        [bench::near $figures zero_ratio_min [expr {1 - exp(-1)}] 0.005] \
        [bench::absent $figures t90_us]
} -result {}

test startup-parked {a core that stays at zero prints no t90_us} -body {
    set figures [bench::run startup startup_parked -expect $startup_figures]
    # The nodesets put x at 0.3 V, so the operating point runs at the full current.
    concat [bench::near $figures i_op_na 100 0.005] \
        [startup_near $figures {uic_ratio 0 ramp_10u_ratio 0 zero_ratio_min 0}] \
        [bench::absent $figures t90_us]
} -result {}

test startup-uic-lower {a core held off by pg ends lowest on the uic run} -body {
    set figures [bench::run startup startup_gate -expect [linsert $startup_figures end t90_us] \
        -param {tau_gate 100u}]
    # The uic run starts with pg at vdd and ends at 1 - exp(-2) of the operating current. The ramp run starts
    # with pg at 0 and follows the supply, which crosses 90% at 0.9 of the 10 us ramp.
    concat [bench::near $figures i_op_na 100 0.005] \
        [startup_near $figures [dict create uic_ratio [expr {1 - exp(-2)}] ramp_10u_ratio 1]] \
        [bench::near $figures zero_ratio_min [expr {1 - exp(-2)}] 0.005] \
        [bench::near $figures t90_us 9 0.005]
} -result {}

test startup-dip-last-crossing {t90_us is the last of three crossings} -body {
    set figures [bench::run startup startup_dip -expect [linsert $startup_figures end t90_us]]
    # Up through 90% at 9 us on the ramp, down at 15.33 us, up again on the 1 us recovery edge where
    # 1 - 0.3 (26 - t) = 0.9, at 25.67 us. The run ends after the dip with the supply up.
    concat [bench::near $figures t90_us [expr {26 - 1.0 / 3}] 0.005] \
        [bench::near $figures ramp_10u_ratio 1 0.005] \
        [bench::near $figures zero_ratio_min 1 0.005]
} -result {}

test startup-supply-param {an appended vdd reaches the deck} -body {
    set figures [bench::run startup startup_gate -vdd 1.2 -expect [linsert $startup_figures end t90_us] \
        -param {tau_gate 100u supply 1.8}]
    # Operating current 100 * 1.2 / 1.8 nA. The uic run starts with pg at 1.2 V, so it ends at
    # 1 - (1.2 / 1.8) exp(-2) of that.
    concat [bench::near $figures i_op_na [expr {100 * 1.2 / 1.8}] 0.005] \
        [bench::near $figures uic_ratio [expr {1 - 1.2 / 1.8 * exp(-2)}] 0.005] \
        [bench::near $figures zero_ratio_min [expr {1 - 1.2 / 1.8 * exp(-2)}] 0.005] \
        [bench::near $figures t90_us 9 0.005]
} -result {}

test startup-lowest-uic {uic run lower than the ramp run} -body {
    set figures [bench::run startup startup_window -expect $startup_figures -param {d_uic 0.4 d_ramp_10u 0.2}]
    concat [startup_near $figures {uic_ratio 0.6 ramp_10u_ratio 0.8}] \
        [bench::near $figures zero_ratio_min 0.6 0.005]
} -result {}

test startup-lowest-ramp-10u {ramp run lower than the uic run} -body {
    set figures [bench::run startup startup_window -expect $startup_figures -param {d_uic 0.2 d_ramp_10u 0.4}]
    concat [startup_near $figures {uic_ratio 0.8 ramp_10u_ratio 0.6}] \
        [bench::near $figures zero_ratio_min 0.6 0.005]
} -result {}

test startup-t90-gate-above {a 10 us ramp run ending at 0.91 prints t90_us} -body {
    set figures [bench::run startup startup_window -expect $startup_figures -param {d_ramp_10u 0.09}]
    # isnk0 follows the supply through 90% at 9 us, and the window at the end only takes it down to 0.91.
    concat [bench::near $figures ramp_10u_ratio 0.91 0.005] \
        [bench::near $figures t90_us 9 0.005]
} -result {}

test startup-t90-gate-below {a 10 us ramp run ending at 0.89 prints no t90_us} -body {
    set figures [bench::run startup startup_window -expect $startup_figures -param {d_ramp_10u 0.11}]
    concat [bench::near $figures ramp_10u_ratio 0.89 0.005] \
        [bench::near $figures zero_ratio_min 0.89 0.005] \
        [bench::absent $figures t90_us]
} -result {}

test startup-static {a static kick starts the core on both runs} -body {
    set figures [bench::run startup startup_static -expect [linsert $startup_figures end t90_us]]
    # x settles at 0.3 V, a ratio of 1. On the 10 us ramp the kick begins as the supply passes 0.5 V, 2.8 us in,
    # and carries x past 90% before the ramp ends.
    concat [bench::near $figures i_op_na 100 0.005] \
        [startup_near $figures {uic_ratio 1 ramp_10u_ratio 1 zero_ratio_min 1}] \
        [bench::within $figures t90_us 0 10]
} -result {}

test startup-delay-inside {a core back 45 us after the ramp starts passes the 50 us row} -body {
    set figures [bench::run startup startup_delay -expect [linsert $startup_figures end t90_us] -param {back 45u}]
    concat [bench::within $figures t90_us 44.8 45.2] \
        [startup_near $figures {uic_ratio 1 ramp_10u_ratio 1 zero_ratio_min 1}]
} -result {}

test startup-delay-past {a core back 60 us after the ramp starts gives t90_us past the 50 us row} -body {
    set figures [bench::run startup startup_delay -expect [linsert $startup_figures end t90_us] -param {back 60u}]
    bench::within $figures t90_us 59.8 60.2
} -result {}

# This case fails while the bench gives vdd no initial condition for the uic run. ngspice then takes vdd as 0
# when it charges the capacitors, so every capacitor to vdd sees the supply step up at the first time point.
test startup-uic-supply-up {a gate capacitor to vdd starts the uic run at vdd, not twice vdd} -body {
    set figures [bench::run startup startup_coupled -expect $startup_figures -param {tau_gate 100u}]
    # With the supply up, pg starts at vdd and decays in tau_gate, so the uic run ends at 1 - exp(-2). On the
    # ramp run pg is vdd less its RC lag, and the ratio is the lag of the supply.
    set expected [dict replace [rc_ratios 100e-6] uic_ratio [expr {1 - exp(-2)}]]
    concat [startup_near $figures $expected] \
        [bench::near $figures zero_ratio_min [expr {1 - exp(-2)}] 0.005]
} -result {}

# ngspice warns of an initial condition or nodeset on a missing node, which the harness takes as a failure.
# Since the .ic values of the operating point became expressions, ngspice also stops on the .ic line, so the
# harness reports the exit status first; the warning must still be in the run's stderr.
test startup-stand-in-without-j {a stand-in without the net j fails the run} -body {
    set code [catch {bench::run startup startup_no_j -expect $startup_figures} message]
    set warned 0
    if {[regexp {in (\S+)$} $message -> folder] && [file exists [file join $folder stderr.log]]} {
        set channel [open [file join $folder stderr.log] r]
        set warned [string match "*non-existent node - xdut.xcore.j*" [read $channel]]
        close $channel
    }
    list $code [string match "*exited with status 1*" $message] $warned
} -result {1 1 1}

# STARTUP WITH THE LATCH RELEASED
test released-parked {a parked core stays at zero} -body {
    set figures [bench::run startup startup_parked -expect uic_ratio]
    bench::within $figures uic_ratio -1e-3 1e-3
} -result {}

test released-starting {an RC core reaches its operating current} -body {
    set figures [bench::run startup startup_rc -expect uic_ratio -param {tau 6.5u}]
    bench::near $figures uic_ratio [expr {1 - exp(-200e-6 / 6.5e-6)}] 0.005
} -result {}

test released-gate {a core held by pg recovers as pg discharges} -body {
    set figures [bench::run startup startup_gate -expect uic_ratio -param {tau_gate 100u}]
    # pg starts at vdd and decays for 200 us, two time constants.
    bench::near $figures uic_ratio [expr {1 - exp(-2)}] 0.005
} -result {}

# STARTUP, LONG BENCH
test long-rc-fast {RC core, every run and return of the long bench at its lag, t90_us the slowest return} -body {
    set tau [tau_for_t90 20e-6 10e-6]
    set figures [bench::run startup_long startup_rc -expect [linsert $long_figures end t90_us] \
        -param [list tau $tau]]
    set expected [rc_ratios $tau long_runs]
    # From the half-charged start the lag begins at 0 with the supply up. The slowest return is the one from
    # the 100 us dip to 0 V, where the lag starts near 0 as on the first ramp.
    set slowest [expr {$tau * log(10) * 1e6}]
    dict for {name back} $chain_returns {
        set slowest [expr {max($slowest, [lag_t90 $tau $chain_points $back])}]
    }
    concat [bench::near $figures i_op_na 100 0.005] \
        [startup_near $figures $expected] \
        [bench::near $figures zero_ratio_min [tcl::mathfunc::min {*}[dict values $expected]] 0.005] \
        [bench::within $figures t90_us [expr {$slowest - 0.3}] [expr {$slowest + 0.3}]] \
        [bench::within $figures dip_0v0_100u_t90_us 19.6 20.3]
} -result {}

test long-parked {a core that stays at zero reads 0 on every run of the long bench and prints no t90_us} -body {
    set figures [bench::run startup_long startup_parked -expect $long_figures]
    set expected [dict map {name run} $long_runs {expr 0}]
    concat [bench::near $figures i_op_na 100 0.005] \
        [bench::near $figures held_ratio 1 0.005] \
        [startup_near $figures $expected] \
        [bench::within $figures zero_ratio_min -1e-3 1e-3] \
        [bench::absent $figures t90_us]
} -result {}

test long-delay-inside {a core back 45 us after every return passes both 50 us rows} -body {
    set figures [bench::run startup_long startup_delay -expect [linsert $long_figures end t90_us] -param {back 45u}]
    # The half-charged start is back at 45 - 9.5 us, every return at 45 us, each read at 50 us.
    set expected [dict map {name run} $long_runs {expr 1}]
    concat [bench::within $figures t90_us 44.8 45.2] \
        [bench::within $figures half_t90_us 35.3 35.7] \
        [startup_near $figures $expected] \
        [bench::near $figures zero_ratio_min 1 0.005]
} -result {}

test long-delay-past {a core back 60 us after every return gives t90_us past 50 us and fails the read at 50 us} -body {
    set figures [bench::run startup_long startup_delay -expect [linsert $long_figures end t90_us] -param {back 60u}]
    concat [bench::within $figures t90_us 59.8 60.2] \
        [bench::within $figures dip_0v2_100u_ratio -1e-3 1e-3] \
        [bench::within $figures zero_ratio_min -1e-3 1e-3]
} -result {}

test long-delay-after-read {a core back 55 us after every return, after the read at 50 us, reads 0} -body {
    set figures [bench::run startup_long startup_delay -expect [linsert $long_figures end t90_us] -param {back 55u}]
    concat [bench::within $figures zero_ratio_min -1e-3 1e-3] \
        [bench::within $figures t90_us 54.8 55.2]
} -result {}

test long-delay-never-back {a core still down when the next dip starts prints no t90_us} -body {
    set figures [bench::run startup_long startup_delay -expect $long_figures -param {back 85u}]
    concat [bench::within $figures zero_ratio_min -1e-3 1e-3] \
        [bench::absent $figures t90_us]
} -result {}

test long-slowest-return {t90_us takes the returns when they are slower than the half-charged start} -body {
    set figures [bench::run startup_long startup_delay -expect [linsert $long_figures end t90_us] \
        -param {back 40u first_extra 10u}]
    # Half-charged start at 40 - 9.5 + 10 = 40.5 us, every return at 40 us
    concat [bench::within $figures half_t90_us 40.3 40.7] \
        [bench::within $figures t90_us 40.3 40.7]
} -result {}

test long-slowest-half {t90_us takes the half-charged start when it is slower than the returns} -body {
    set figures [bench::run startup_long startup_delay -expect [linsert $long_figures end t90_us] \
        -param {back 30u first_extra 20u}]
    # Half-charged start at 30 - 9.5 + 20 = 40.5 us, every return at 30 us
    concat [bench::within $figures half_t90_us 40.3 40.7] \
        [bench::within $figures dip_0v0_10u_t90_us 29.8 30.2] \
        [bench::within $figures t90_us 40.3 40.7]
} -result {}

test long-lowest-half {half-charged start lowest, below the slow ramps} -body {
    set figures [bench::run startup_long startup_window -expect $long_figures \
        -param {d_half 0.5 d_ramp_1m 0.3 d_ramp_10m 0.2}]
    concat [startup_near $figures {half_ratio 0.5 ramp_1m_ratio 0.7 ramp_10m_ratio 0.8}] \
        [bench::near $figures zero_ratio_min 0.5 0.005]
} -result {}

test long-lowest-ramp {10 ms ramp lowest, the half-charged start above it} -body {
    set figures [bench::run startup_long startup_window -expect $long_figures \
        -param {d_half 0.2 d_ramp_1m 0.3 d_ramp_10m 0.5}]
    concat [startup_near $figures {half_ratio 0.8 ramp_1m_ratio 0.7 ramp_10m_ratio 0.5}] \
        [bench::near $figures zero_ratio_min 0.5 0.005]
} -result {}

test long-lowest-dip {a return read low at its 50 us sets zero_ratio_min below the ramps} -body {
    set t_dip [expr {[dict get $chain_returns dip_0v4_100u] + 50e-6}]
    set figures [bench::run startup_long startup_window -expect $long_figures \
        -param [list d_dip 0.6 t_dip $t_dip d_ramp_1m 0.3]]
    concat [startup_near $figures {dip_0v4_100u_ratio 0.4 dip_0v4_10u_ratio 1 ramp_1m_ratio 0.7}] \
        [bench::near $figures zero_ratio_min 0.4 0.005]
} -result {}

test long-edge-slow-ramps {a core kicked only by a supply edge parks on the slow ramps and comes back from dips} -body {
    set figures [bench::run startup_long startup_edge -expect $long_figures]
    # A running x sits at 0.3 V, a ratio of 1, and a parked one at 0. The 1 us high-pass j settles at 1 us
    # times the supply slope: 0.18 V on a 10 us ramp from 0, at least 0.12 V on a return from 0.6 V, but only
    # 1.8 mV and 0.18 mV on the 1 ms and 10 ms ramps, against a kick threshold of 50 mV. k starts the
    # half-charged run.
    set expected [dict map {name run} $long_runs {expr 1}]
    dict set expected ramp_1m_ratio 0
    dict set expected ramp_10m_ratio 0
    concat [startup_near $figures $expected] \
        [bench::within $figures zero_ratio_min -1e-3 1e-3]
} -result {}

test long-once {a kick that works only once leaves the core off after the first dip} -body {
    set figures [bench::run startup_long startup_once -expect $long_figures]
    # Every run starts x. The first dip collapses x, and done, charged by the first start, holds the kick off on
    # every return after it.
    set expected [dict map {name run} $long_runs {expr 0}]
    foreach name {half_ratio ramp_1m_ratio ramp_10m_ratio} {
        dict set expected $name 1
    }
    concat [startup_near $figures $expected] \
        [bench::near $figures held_ratio 1 0.005]
} -result {}

test long-static {a static kick starts the core on every run and every return} -body {
    set figures [bench::run startup_long startup_static -expect [linsert $long_figures end t90_us]]
    set expected [dict map {name run} $long_runs {expr 1}]
    concat [startup_near $figures $expected] \
        [bench::near $figures zero_ratio_min 1 0.005] \
        [bench::within $figures t90_us 0 10]
} -result {}

test long-held-on {a start-up that stays set on raises the held operating point} -body {
    set figures [bench::run startup_long startup_held -expect $long_figures]
    # The nodeset puts j at vdd, where it holds, and isnk0 = i_run (1 + 1.8 / 1.8). From the zero state j stays
    # at 0 and every run ends at the operating current.
    concat [bench::near $figures i_op_na 100 0.005] \
        [bench::near $figures held_ratio [expr {1 + 1.8 / 1.8}] 0.005] \
        [bench::near $figures held_j_v 1.8 0.005] \
        [bench::near $figures zero_ratio_min 1 0.005]
} -result {}

test long-held-released {j tied to vss through a resistor leaves the held operating point alone} -body {
    set figures [bench::run startup_long startup_rc -expect $long_figures]
    concat [bench::near $figures held_ratio 1 0.005] \
        [bench::within $figures held_j_v -1e-3 1e-3]
} -result {}

# There ngspice also stops on a syntax error in the .nodeset line whose values are expressions.
test long-stand-in-without-j {a stand-in without the net j fails the long bench} -body {
    bench::run startup_long startup_no_j -expect $long_figures
} -returnCodes error -match glob -result {*exited with status 1*}

# DIODE LOADS
test dc-diode-order {unequal outputs into kit diode loads, lowest on isnk0, highest on isrc1} -body {
    set figures [bench::run dc_diode outputs -kit 1 \
        -expect {i_out_min_na i_out_max_na s_max v_snk_low v_src_low} -param {
            i_src0 100n i_src1 108n i_snk0 92n i_snk1 104n
        }]
    concat [bench::near $figures i_out_min_na 92 0.005] \
        [bench::near $figures i_out_max_na 108 0.005] \
        [bench::within $figures s_max 0 1e-6] \
        [bench::within $figures v_snk_low 0 1.2] \
        [bench::within $figures v_src_low 0 1.2]
} -result {}

cleanupTests
