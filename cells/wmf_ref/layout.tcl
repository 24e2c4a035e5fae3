source cells/wmf_ref/design.tcl
source cells/lib/layout.tcl

begin_cell wmf_ref
foreach cell {wmf_core wmf_trim wmf_sink} {
    addpath ../$cell
}

# PLACEMENT
# The core at the left, the trim at its lower right with its switch ring facing the core's vss return,
# and the sink above the trim. Cells keep apart so that their rings stay separate. The sink's vss strap runs
# on metal2 in the middle of the gap beside the core, and 0.61 um is the least gap that keeps it 0.14 um from
# the ends of the core's metal2 lanes at its ring (met2.2).

set gap 0.61
lassign [place_cell xcore wmf_core 0 0] - - core_right -
lassign [place_cell xtrim wmf_trim [expr {$core_right + $gap}] 0] trim_left - - trim_top
place_cell xsink wmf_sink $trim_left [expr {$trim_top + $gap}]

set core [cell_pins xcore]
set trim [cell_pins xtrim]
set sink [cell_pins xsink]

# VSS STAR
# M1's source meets the core's ring at the core's vss pin. The trim's ring is strapped to that point on
# metal1, and the sink's ring reaches it on its own metal2 strap through the gap, so that neither the core's
# nor the sink's current flows in the trim's return.

lassign [pin_at $core vss] - star_x star_y
paint_span xtrim metal1 [expr {$trim_left + 0.3}] [expr {$star_y - 0.2}]
paint_span xtrim metal1 [expr {$trim_left + 0.3}] [expr {$star_y + 0.2}]
rect metal1 [expr {$star_x - 0.15}] [expr {$star_y - 0.2}] [expr {$trim_left + 0.4}] [expr {$star_y + 0.2}]
set lane_x [expr {$core_right + $gap / 2.0}]
lassign [pin_at $sink vss] - sink_vss_x sink_vss_y
rect metal1 [expr {$lane_x - 0.2}] [expr {$sink_vss_y - 0.2}] $sink_vss_x [expr {$sink_vss_y + 0.2}]
via1 $lane_x $sink_vss_y
rect metal2 [expr {$lane_x - 0.2}] [expr {$star_y - 0.2}] [expr {$lane_x + 0.2}] [expr {$sink_vss_y + 0.2}]
via1 $lane_x $star_y

# S
# The trim's top contact up to metal4, over to the core's s trunk

lassign [pin_at $trim s] - trim_s_x trim_s_y
lassign [pin_at $core s] - core_s_x core_s_y
stack_up $trim_s_x $trim_s_y
via3 $core_s_x $core_s_y
rect metal4 [expr {$core_s_x - 0.2}] [expr {$core_s_y - 0.2}] [expr {$trim_s_x + 0.2}] [expr {$core_s_y + 0.2}]
rect metal4 [expr {$trim_s_x - 0.2}] [expr {$core_s_y - 0.2}] [expr {$trim_s_x + 0.2}] $trim_s_y

# ND
# A metal4 run from the core's cascode drain over to the sink's trunk, and along it where the drain lies
# beyond the trunk's ends

lassign [pin_at $core nd] - core_nd_x core_nd_y
lassign [pin_at $sink nd] - sink_nd_x sink_nd_y
lassign [paint_run xsink metal3 $sink_nd_x $sink_nd_y] low high
set nd_land [expr {min(max($core_nd_y, $low + 0.2), $high - 0.2)}]
stack_up $core_nd_x $core_nd_y
via3 $sink_nd_x $nd_land
rect metal4 [expr {$core_nd_x - 0.2}] [expr {$core_nd_y - 0.2}] [expr {$sink_nd_x + 0.2}] [expr {$core_nd_y + 0.2}]
rect metal4 [expr {$sink_nd_x - 0.2}] [expr {min($core_nd_y, $nd_land) - 0.2}] [expr {$sink_nd_x + 0.2}] \
    [expr {max($core_nd_y, $nd_land) + 0.2}]

# VC
# The sink's vc pad sits at its top, above the core's vc trunk, so vc runs over the core at the pad's height
# and down onto the trunk's top.
lassign [pin_at $core vc] - core_vc_x core_vc_y
lassign [pin_at $sink vc] - sink_vc_x sink_vc_y
lassign [paint_span xcore metal3 $core_vc_x $core_vc_y] - trunk_top
if {$sink_vc_y - $core_nd_y < 1.0} {error "vc and nd runs at the same height"}
set vc_drop [expr {$trunk_top - 0.2}]
via3 $core_vc_x $vc_drop
via3 $sink_vc_x $sink_vc_y
rect metal4 [expr {$core_vc_x - 0.2}] $vc_drop [expr {$core_vc_x + 0.2}] [expr {$sink_vc_y + 0.2}]
rect metal4 [expr {$core_vc_x - 0.2}] [expr {$sink_vc_y - 0.2}] [expr {$sink_vc_x + 0.2}] [expr {$sink_vc_y + 0.2}]

# PORTS
# Outputs on metal4 pads over their cells, since the vc run passes above the core's outputs. The trim pins
# run down to the bottom edge. vdd stays on the core's ring at the left edge and vss at the star point.

set index 1
pin vdd metal1 {*}[lrange [pin_at $core vdd] 1 2] $index
incr index
pin vss metal1 $star_x $star_y $index
incr index
foreach bit {4 3 2 1 0} {
    lassign [pin_at $trim trim$bit] - x y
    stack_up $x $y
    rect metal4 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $y
    pin trim$bit metal4 $x 0.3 $index
    incr index
}
foreach {cell net} [list $core isrc0 $core isrc1 $sink isnk0 $sink isnk1] {
    lassign [pin_at $cell $net] layer x y
    if {$layer eq "metal1"} {
        stack_up $x $y
    } else {
        via3 $x $y
    }
    rect metal4 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    pin $net metal4 $x $y $index
    incr index
}

# PROBES
# Inner nets that the benches set or probe, labelled in the top cell so that a faulty layout keeps them
foreach net {pg ng pc x j k nb1} {
    lassign [pin_at $core $net] layer x y
    pin xcore/$net $layer $x $y
}

# LEF
# Pins and one obstruction over the rest, with a first line that names the generator
lef write wmf_ref.lef -hide
set channel [open wmf_ref.lef r]
set text [read $channel]
close $channel
set channel [open wmf_ref.lef w]
puts -nonewline $channel "# Written by Magic's lef write from cells/wmf_ref/layout.tcl.\n$text"
close $channel

finish_cell
