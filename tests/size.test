package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow
set scratch [file join $root build tests size]
file delete -force $scratch
file mkdir $scratch

proc write_file {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

set targets {i_low 90e-9 i_high 110e-9 s_max 0.2 headroom 0.1 sigma 0.05 supply_current 0.3e-6}
set rows {i_low 95e-9 i_high 105e-9 s_max 0.1 headroom 0.2 supply_current 0.2e-6 sigma 0.02}

# MARGINS
foreach {name row value sign} {
    i_low i_low 89.9e-9 -1
    i_high i_high 110.1e-9 -1
    s_max s_max 0.2002 -1
    headroom headroom 0.0999 -1
    supply_current supply_current 0.3003e-6 -1
    sigma sigma 0.05005 -1
    i_low-inside i_low 90.1e-9 1
    s_max-inside s_max 0.1998 1
} {
    test size-margin-$name "a $row of $value gives a margin of sign $sign" -body {
        set margins [furrow::size::margins [dict replace $::rows $row $value] $::targets]
        expr {[dict get $margins $row] * $sign > 0.0}
    } -result 1
}

test size-worst-order {the worst margin is the least, whichever row holds it} -body {
    set first [furrow::size::worst {i_low 0.1 s_max -0.2}]
    set second [furrow::size::worst {i_low -0.2 s_max 0.1}]
    list $first $second
} -result {-0.2 -0.2}

# SPEC FILES
test size-spec-missing-target {a spec without a sigma target fails} -body {
    set path [write_file no_sigma.tcl {set spec {cell c target 1e-7 vdd {1.2 1.8 0.1} corners tt targets {i_low 1 i_high 1 s_max 1 headroom 1 supply_current 1} grid {}}}]
    catch {furrow::size::load_spec $path} message
    string match "*no target sigma*" $message
} -result 1

test size-spec-garbled {a spec file that does not parse fails} -body {
    set path [write_file garbled.tcl "set spec \{cell c"]
    catch {furrow::size::load_spec $path} message
    string match "*does not read*" $message
} -result 1

test size-candidates {the grid keeps only m greater than m'} -body {
    set spec [furrow::size::load_spec [file join $root tests cases plain_spec.tcl]]
    set pairs [lsort -unique [lmap design [furrow::size::candidates $spec] {list [dict get $design m] [dict get $design m_prime]}]]
    set pairs
} -result {{16 1} {16 2} {8 1} {8 2}}

# A SMALL SIZING RUN
test size-run {one grid point at tt is sized to the target current and written} -body {
    set path [write_file one.tcl {
        set spec [dict create cell one target 100e-9 corners {tt} nominal {corner tt vdd 1.5} vdd {1.2 1.8 0.3}]
        dict set spec targets {i_low 85e-9 i_high 115e-9 s_max 0.25 headroom 0.05 sigma 0.05 supply_current 0.3e-6}
        dict set spec grid {m {8} m_prime {1} nmos {type nfet_01v8_lvt w {2} l {4}} pmos {type pfet_01v8_lvt w {1} l {8}} resistor {type res_xhigh_po w 0.69}}
    }]
    set spec [furrow::size::load_spec $path]
    set result [furrow::size::search $spec [file join $root fits sky130]]
    set design [dict get $result design]
    set fit [furrow::fit::load [file join $root fits sky130] tt]
    set op [furrow::solve::point $fit $design 1.5 [furrow::solve::options $fit $design]]
    furrow::size::write_design $result $path fits/sky130 [file join $scratch one design.tcl]
    set again [furrow::solve::load_design [file join $scratch one design.tcl]]
    list [expr {abs([dict get $op i_out] / 100e-9 - 1.0) < 1e-3}] [dict get $again m] [dict get $again resistor l]
} -result {1 8 228.512}

test size-none-meets {a target that no candidate meets fails, naming the cause} -body {
    set path [write_file tight.tcl {
        set spec [dict create cell tight target 100e-9 corners {tt} nominal {corner tt vdd 1.5} vdd {1.2 1.8 0.3}]
        dict set spec targets {i_low 85e-9 i_high 115e-9 s_max 0.01 headroom 0.05 sigma 0.05 supply_current 0.3e-6}
        dict set spec grid {m {8} m_prime {1} nmos {type nfet_01v8_lvt w {2} l {4}} pmos {type pfet_01v8_lvt w {1} l {8}} resistor {type res_xhigh_po w 0.69}}
    }]
    catch {furrow::size::search [furrow::size::load_spec $path] [file join $root fits sky130]} message
    string match "*no screened candidate meets every target*" $message
} -result 1

test size-trim-range-rule {a trim that leaves 65 units in at code 16 breaks the R(16)/64 rule and fails} -body {
    set spec [furrow::size::load_spec [file join $root cells wmf_ref spec.tcl]]
    dict set spec template trim fixed 50
    set design [lindex [furrow::size::candidates $spec] 0]
    catch {furrow::size::fit_resistor [furrow::fit::load [file join $root fits sky130] tt] $design $spec} message
    string match "*leaves 65 trim units in at code 16*" $message
} -result 1

test size-trim-range-rule-met {64 units at code 16 meet the rule} -body {
    set spec [furrow::size::load_spec [file join $root cells wmf_ref spec.tcl]]
    dict set spec template trim fixed 49
    set design [lindex [furrow::size::candidates $spec] 0]
    set sized [furrow::size::fit_resistor [furrow::fit::load [file join $root fits sky130] tt] $design $spec]
    expr {[dict get $sized trim unit l] > 0.0}
} -result 1

# AREA
# Slots worked by hand from the library's spacings
test size-slot-stack {a stack of two pfets 3/20 takes 2 x 3 + 1.9 by 20 + 1.65 um} -body {
    format %.4f [furrow::size::slot_area {type pfet_01v8_lvt w 3 l 20 series 2}]
} -result [format %.4f [expr {7.9 * 21.65}]]

test size-slot-single {a single nfet 4/8 takes 4 + 1 by 8 + 0.9 um} -body {
    format %.4f [furrow::size::slot_area {type nfet_01v8_lvt w 4 l 8}]
} -result [format %.4f [expr {5.0 * 8.9}]]

test size-slot-resistor {a res_xhigh_po_0p69 unit of 4.69 um takes 0.69 + 0.48 by 4.69 + 4.68 um} -body {
    format %.4f [furrow::size::slot_area {type res_xhigh_po_0p69 l 4.69}]
} -result [format %.4f [expr {1.17 * 9.37}]]

# One array of 2 x 3 single nfets 4/8 with a ring of dummies (4 x 5 slots), nothing else but one cascode of
# each kind and a one-bit trim switch. The array is 5 slots of 44.5 um2 across and 4 down, each slot drawn
# as a square of the same area: sqrt(44.5 * 5 / 4) = 7.458 um by 5.966 um.
set small_design {
    nmos_unit {type nfet_01v8_lvt w 4 l 8}
    cascode_n {type nfet_01v8_lvt w 4 l 8}
    cascode_p {type nfet_01v8_lvt w 4 l 8}
    pmos_groups {P1 1 P2 1}
    sink_groups {ND 1 NS0 1}
    trim {bits 1 switch {type nfet_01v8_lvt w 4 l 8}}
    arrays {core_n {unit nmos_unit rows {{M1 M2 M2} {M2 M2 M2}}}}
}
test size-drawn-area-hand {the drawn estimate of one ringed array and its loose devices against a hand sum} -body {
    set side [expr {sqrt(44.5 * 5 / 4)}]
    set array [expr {(5 * 44.5 / $side + 2 * 1.54) * (4 * $side + 2 * 1.54)}]
    # Loose: two pfet cascodes, two sink cascodes and M2C, and one switch, 6 slots of 44.5 um2
    set expected [expr {1.05 * ($array + 3.0 * 6 * 44.5)}]
    expr {abs([furrow::size::area $small_design] / $expected - 1) < 1e-9}
} -result 1

test size-drawn-area-ring0 {an array with ring 0 counts its slots alone, smaller than with the ring} -body {
    set ringed [furrow::size::area $small_design]
    dict set small_design arrays core_n ring 0
    expr {[furrow::size::area $small_design] < $ringed}
} -result 1

test size-plain-area {a plain core keeps the gate estimate: twice the gates and twice the resistor length} -body {
    set plain {m 8 m_prime 2 nmos_unit {type nfet_01v8_lvt w 4 l 4} pmos_unit {type pfet_01v8_lvt w 1 l 8}
        resistor {type res_xhigh_po w 0.69 l 100}}
    # (8 + 1) x 16 + (2 + 1) x 8 gate um2
    format %.1f [furrow::size::area $plain]
} -result [format %.1f [expr {2.0 * (9 * 16 + 3 * 8) + 2.0 * 100}]]

# THE COMMITTED DESIGN
test size-wmf-ref-committed {furrow size on cells/wmf_ref/spec.tcl writes the committed design file} -body {
    set out [file join $scratch wmf_ref]
    exec [info nameofexecutable] [file join $root bin furrow] size [file join cells wmf_ref spec.tcl] --out $out
    set channel [open [file join $out design.tcl] r]
    set fresh [read $channel]
    close $channel
    set channel [open [file join $root cells wmf_ref design.tcl] r]
    set committed [read $channel]
    close $channel
    expr {$fresh eq $committed}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
