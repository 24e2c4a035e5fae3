package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require furrow
set scratch [file join $root build tests netlist]
file delete -force $scratch
file mkdir $scratch
set sized [file join $root tests cases plain_sized]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# WRITER
test netlist-committed {furrow netlist writes the committed netlist of the sized plain core} -body {
    set out [file join $scratch plain_core.spice]
    exec [info nameofexecutable] [file join $root bin furrow] netlist [file join tests cases plain_sized design.tcl] --out $out
    expr {[read_text $out] eq [read_text [file join $sized plain_core.spice]]}
} -result 1

test netlist-units {every multi-unit device is repeated unit instances, with no m=} -body {
    set design [furrow::solve::load_design [file join $sized design.tcl]]
    set text [furrow::netlist::plain_core $design test]
    list [regexp -nocase {\sm\s*=} $text] [llength [regexp -all -inline {\nXM2_\d+ } $text]] \
        [llength [regexp -all -inline {\nXP1_\d+ } $text]] [dict get $design m] [dict get $design m_prime]
} -result {0 8 2 8 2}

test netlist-series {a stack of two is two instances joined by an inner node} -body {
    set design [dict create cell stack m 2 m_prime 1 nmos_unit {type nfet_01v8_lvt w 2 l 4} \
        pmos_unit {type pfet_01v8_lvt w 1 l 8 series 2} resistor {type res_xhigh_po w 0.69 l 100}]
    set text [furrow::netlist::plain_core $design test]
    list [regexp {XP2_0 P2_s0 pg vdd vdd } $text] [regexp {XP2_1 ng pg P2_s0 vdd } $text]
} -result {1 1}

test netlist-first-line {the netlist's first line names its generator and design} -body {
    string match "\\* Written by furrow netlist (lib/furrow/netlist.tcl) from tests/cases/plain_sized/design.tcl*" \
        [read_text [file join $sized plain_core.spice]]
} -result 1

test netlist-cascode-refused {a design with cascodes is refused by the plain-core writer} -body {
    set design [dict create cell c m 2 m_prime 1 nmos_unit {type nfet_01v8_lvt w 2 l 4} \
        pmos_unit {type pfet_01v8_lvt w 1 l 8} resistor {type res_xhigh_po w 0.69 l 100} cascode_n {}]
    catch {furrow::netlist::plain_core $design test} message
    string match "*cascodes*" $message
} -result 1

test netlist-wmf-ref {furrow netlist writes the committed netlists of wmf_ref} -body {
    set out [file join $scratch wmf_ref]
    exec [info nameofexecutable] [file join $root bin furrow] netlist [file join cells wmf_ref design.tcl] --out $out
    lmap cell {wmf_core wmf_trim wmf_sink wmf_ref} {
        expr {[read_text [file join $out $cell $cell.spice]] eq [read_text [file join $root cells $cell $cell.spice]]}
    }
} -result {1 1 1 1}

test netlist-wmf-ref-slots {a core array that does not hold m M2 units is refused} -body {
    set design [furrow::solve::load_design [file join $root cells wmf_ref design.tcl]]
    dict set design m 8
    catch {furrow::netlist::reference $design test [file join $scratch bad]} message
    string match "*core_n must hold one M1 and m = 8 M2 units*" $message
} -result 1

test netlist-trim-slots {a trim array with one fixed unit too few is refused} -body {
    set design [furrow::solve::load_design [file join $root cells wmf_ref design.tcl]]
    set rows [dict get $design arrays trim_r rows]
    lset rows 1 1 D
    dict set design arrays trim_r rows $rows
    catch {furrow::netlist::reference $design test [file join $scratch bad]} message
    string match "*trim_r holds 44 fixed units, trim says 45*" $message
} -result 1

test netlist-trim-segment-slots {a trim array with a unit moved from one segment to another is refused} -body {
    set design [furrow::solve::load_design [file join $root cells wmf_ref design.tcl]]
    set rows [dict get $design arrays trim_r rows]
    lset rows 2 10 T2
    dict set design arrays trim_r rows $rows
    catch {furrow::netlist::reference $design test [file join $scratch bad]} message
    string match "*trim_r holds 5 T2 units, the segment has 4*" $message
} -result 1

test netlist-trim-dummies {the trim netlist has one dummy unit for each D slot of trim_r} -body {
    set design [furrow::solve::load_design [file join $root cells wmf_ref design.tcl]]
    set slots 0
    foreach row [dict get $design arrays trim_r rows] {
        incr slots [llength [lsearch -all -exact $row D]]
    }
    set text [read_text [file join $root cells wmf_trim wmf_trim.spice]]
    list $slots [llength [regexp -all -inline -line {^XRD_\d+ vss vss vss } $text]]
} -result {88 88}

test netlist-sink-dummies {the sink netlist has one dummy stack for each D slot of sink_n, which gives its ring as rows and columns of D} -body {
    set design [furrow::solve::load_design [file join $root cells wmf_ref design.tcl]]
    set array [dict get $design arrays sink_n]
    set slots 0
    foreach row [dict get $array rows] {
        incr slots [llength [lsearch -all -exact $row D]]
    }
    set text [read_text [file join $root cells wmf_sink wmf_sink.spice]]
    list [dict get $array ring] $slots [llength [regexp -all -inline -line {^XSD_\d+_0 \S+ vss vss vss } $text]]
} -result {0 14 14}

test netlist-dummy-ring {an array without ring 0 counts a ring of dummies around it, one with ring 0 does not} -body {
    list [furrow::netlist::dummy_count {rows {{D F D} {D F D}}}] \
        [furrow::netlist::dummy_count {ring 0 rows {{D F D} {D F D}}}]
} -result {18 4}

# THE WRITER'S RULE
# m=4 on a kit device draws one offset for all four units; four instances
# draw four, so their mean offset has half the sigma.
set mc_dir [file join $scratch mc]
file mkdir $mc_dir
set channel [open [file join $mc_dir corner.lib] w]
puts -nonewline $channel [furrow::kit::header [furrow::kit::get sky130] tt nom 1]
close $channel
file copy -force [file join $root tests cases unit_mc.sp] $mc_dir
furrow::run::one_thread $mc_dir
set here [pwd]
cd $mc_dir
set mc_status [catch {exec ngspice -b unit_mc.sp -o ngspice.out} mc_message]
cd $here

proc sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

test netlist-m-against-units {two hundred draws give the m= form about twice the sigma of four instances} -body {
    set rows [furrow::fit::read_table [file join $mc_dir unit_mc.dat] {x v(a) v(b)} "unit mc"]
    set m_form [sigma [lmap row $rows {lindex $row 1}]]
    set units [sigma [lmap row $rows {lindex $row 2}]]
    set ratio [expr {$m_form / $units}]
    set channel [open [file join $scratch ratio.txt] w]
    puts $channel [format "samples %d sigma m= %.4g V units %.4g V ratio %.3f" [llength $rows] $m_form $units $ratio]
    close $channel
    list $mc_status [llength $rows] [expr {$ratio > 1.5 && $ratio < 2.7}]
} -result {0 200 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
