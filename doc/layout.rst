Layouts of wmf_ref
==================

Every cell of ``wmf_ref`` is drawn by a Magic Tcl script in its folder, ``cells/NAME/layout.tcl``, which
sources ``cells/wmf_ref/design.tcl`` and the layout library ``cells/lib/layout.tcl``. The library holds what
any cell needs: device cells from the kit's Magic generators, placement and turning, terminals, vias,
metal2 lanes and metal3 trunks, taps and closed rings, pins and labels. ``cells/lib/README.md`` lists its
procedures. A cell's script holds only its own placement. ``make layout`` draws ``wmf_core``,
``wmf_trim`` and ``wmf_sink`` and then the top level ``wmf_ref``, which places the three, into ``build/``.

wmf_core
--------

The core, its cascode bias and the start-up, drawn from the arrays ``core_n`` and ``core_p`` of the design
file. Moving the shared procedures into the library left its size unchanged: 81.57 by 137.92 um,
11250 um2, read from the GDS drawn by ``make layout``.

wmf_trim
--------

The trim resistor: 45 fixed units and the five binary segments of 1, 2, 4, 8 and 16 units, each unit a
res_xhigh_po_0p69 of 4.69 um (4.68 um before the re-sizing on the fits over several widths) drawn by the kit's generator at exactly that length, since the model has no
head resistance and one unit is 1.55% of R(16) (DR13 in ``doc/design_review.rst``).

- One array, ``trim_r`` in the design file: four rows of 19 units with a dummy at each end of every row,
  84 slots. The units run as one chain from ``s`` along the top row from the left, back along the next row
  and so on down to ``vss``: the fixed units first, then the segments of 16, 8, 4, 2 and 1 units. Each row
  holds an odd number of units, so a row ends on the contact right above the first one of the row below.
  The script checks that the chain of ``trim_r`` runs in this order and fails otherwise; the netlist writer
  checks that ``trim_r`` holds the fixed count and 2^B units of each segment.
- Units sit 0.48 um apart across and 0.52 um along, the spacings of the generator's own arrays, inside a
  closed p+ tap ring 0.48 um from the units. The dummies have both ends on the ring.
- The five nfet_01v8 switches (W 8, L 0.15) stand upright in a row at the left in a closed ring of their
  own, which shares its right side with the array's ring. Each drain joins the next switch's source, so the
  switches sit in series at the ``vss`` end as the schematic has them, and each is across its segment.
- The tap of each segment's top node reaches its switch strip on a metal2 lane of its own height, with
  via1 at both ends; the links between units are metal1.
- Ports ``s``, ``vss`` and ``trim4`` to ``trim0`` are labelled on metal1.
- The cell is 32.36 by 39.07 um (1264 um2), read from the GDS drawn by ``make layout``.

``signoff run --only drc,lvs,pex`` on the layouts of this change passed DRC, LVS (device sizes included)
and extraction for both cells. ``wmf_trim`` is extracted with wire resistance (``parasitics = "rc"``).

Checks on the trim layout
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's LVS merges series resistors and holds sizes to 1%, so it would pass a unit drawn 0.5% long,
which moves R(16) by about 0.5%. ``tools/trim_lengths.tcl`` reads the extracted ``wmf_trim`` in the
``trim_lengths`` stage of ``make test`` and fails unless all 84 units of ``trim_r`` are there, each at the
design length within 1 nm. Its cases are in ``tests/tools.test``.

The fault ``trim_segment_shorted`` draws metal1 from the top tap of the 16-unit segment to its bottom tap,
through the gap between the rows. DRC passes with it, and signoff's LVS of ``wmf_trim`` fails: a run of
``signoff run --only lvs,drc`` on a copy with the patch applied printed "res_xhigh_po: 5 in the layout, 6
in the schematic (parallel ones as one)" with the nets ``r44`` and ``r60`` unmatched.

Extracted trim in the block
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``trim`` bench (all 32 codes at 1.8 V) at tt, once with every cell a schematic and once with the
extracted ``wmf_core`` and ``wmf_trim`` in place of theirs, both by ``tools/extracted_runs.tcl`` on the
layouts of the trim's first commit (b28e3fc; the tool has since been removed, as signoff now runs every
bench on the extracted block):

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted core and trim
   * - I(0)/I(16)
     - 0.77422
     - 0.77430
   * - I(31)/I(16)
     - 1.3676
     - 1.3674
   * - smallest step
     - 1.4299%
     - 1.4272%
   * - largest step
     - 2.4135%
     - 2.4128%

The extracted wires move no figure by more than 0.2% of itself. The node ``s`` carries 0.85 fF in the
extracted ``wmf_trim`` (three capacitors to the units next to the ``s`` contact and to ``vss``), against
46.7 fF on ``s`` in the extracted ``wmf_core``, where it sits on M2's source; the trim adds about 2% to the
load that slows the start-up. signoff's ``trim`` bench now runs on the extracted ``wmf_ref`` at every corner.

wmf_sink
--------

The sink bank: the diode ND, its copies NS0 and NS1 and their cascodes NDC, NS0C and NS1C. Each slot of
ND, NS0 and NS1 is one ``sink_unit`` (nfet_01v8_lvt, W 4, L 20, two in series), and the cascodes are
``cascode_n`` (W 4, L 4) with their gates on ``vc``.

- One array, ``sink_n`` in the design file, with ``ring 0``: two rows of five slots, ``D ND NS0 NS1 D``
  over ``D NS1 NS0 ND D``. Each group's two slots are centred on the array's centre, and the script fails
  otherwise. The four dummy slots are the stacks ``SD_0`` to ``SD_3`` of the netlist.
- The side-by-side stacks of the core's mirror would make a row of five slots 50 um wide, so a slot here
  is one column: both devices turned, one above the other, 0.4 um apart. The upper strip of the lower
  device joins the lower strip of the upper one, and the two gate strips are joined along the column.
  Slots sit 0.4 um apart across.
- The lower row stands on the ring and the upper row on a tap row between the rows. Each slot's lowest
  strip reaches its tap on metal1. No n-diffusion is more than 13 um from the side taps, so the rows need
  no other taps to meet LU.2.
- Each dummy has its lowest strip on its tap and its highest strip on its gates, all on ``vss``. Its inner
  node stays a net of its own, as in the schematic.
- The whole cell sits in one closed p+ tap ring. The three cascodes stand upright in a row above the
  array, between a tap row and the ring's top side.
- Gates, the stacks' top nodes ``xd``, ``x0`` and ``x1``, and the cascode strips run on metal2 lanes to
  metal3 trunks, placed on the cascode strips where they can be.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - ``vss``
     - metal1
     - bottom side of the ring
   * - ``nd``
     - metal3
     - middle of its trunk
   * - ``vc``
     - metal3
     - middle of its trunk, drawn 1.2 um long
   * - ``isnk0``
     - metal3
     - middle of its trunk, drawn 1.2 um long
   * - ``isnk1``
     - metal3
     - middle of its trunk, drawn 1.2 um long

The level above reaches the metal3 ports with via3 from metal4. The cell draws no metal4 or above.
``xd``, ``x0`` and ``x1`` are labelled on their trunks as probes.

The cell is 26.24 by 91.66 um (2405 um2), read from the GDS drawn by ``make layout``. A run of
``signoff run signoff/wmf_ref.toml --only drc,lvs,pex`` on the layouts of this change passed DRC, LVS
(device sizes included) and extraction for ``wmf_core``, ``wmf_trim`` and ``wmf_sink``, and printed
``wmf_sink.area_um2=2405.2``.

wmf_ref
-------

The top cell places the three cells as their own scripts drew them and wires them on metal4, which no cell
uses. It reads each cell's pins and trunks from the cell's ``.mag``, so a redrawn cell moves its wires
with it.

- ``wmf_core`` stands at the left. ``wmf_trim`` sits at its lower right, with its switch ring facing the
  point where M1's source meets the core's ring, and ``wmf_sink`` sits above the trim. The cells keep
  1.5 um apart, so that their rings stay separate.
- The ``vss`` return is a star at M1's source. The core's ``vss`` pin marks the via where M1's source lane
  meets the core's ring. A metal1 strap joins the trim's ring to that point, and the sink's ring reaches it
  on its own metal2 strap through the gap between the core and the trim. The trim's return then carries
  the trim's own current alone, and neither the core's nor the sink's current flows between M1's source
  and the bottom of the trim (DR12 in ``doc/design_review.rst``).
- ``s`` runs from the trim's top contact up to metal4 and over to the core's ``s`` trunk. ``nd`` runs
  straight on metal4 from the core's cascode drain to the sink's ``nd`` trunk. The sink's ``vc`` pad sits at
  its top, above the core's ``vc`` trunk, so ``vc`` runs over the core at the pad's height and down onto the
  top of the trunk.
- The inner nets that the benches set or probe (``pg``, ``ng``, ``pc``, ``x``, ``j``, ``jb`` and ``nb1``
  of the core) are labelled in the top cell. The extracted netlist names them ``xcore_pg`` and so on.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - place
   * - ``vdd``
     - metal1
     - the core's ring at the left edge
   * - ``vss``
     - metal1
     - the star point at M1's source
   * - ``trim4`` to ``trim0``
     - metal4
     - runs from the switch gates to the bottom edge
   * - ``isrc0``, ``isrc1``
     - metal4
     - 1 um pads over the core's output cascodes
   * - ``isnk0``, ``isnk1``
     - metal4
     - 1 um pads over the sink's output trunks

The outputs stay on pads over their cells, because the ``vc`` run passes above the core's outputs. A level
above reaches them from metal4 or metal5. The top script also writes the LEF (``lef write -hide``: the pins
and one obstruction over the rest), which ``make lef`` copies to the committed ``lef/wmf_ref.lef`` and
signoff holds to the one just built.

Rows on the extracted block
~~~~~~~~~~~~~~~~~~~~~~~~~~~

signoff extracts ``wmf_ref`` flat from the top layout (capacitance only) and runs every bench on it at
the five process corners and the six resistor corners, the Monte Carlo at tt. In the clean-clone CI run of
73876ca it passed DRC, LVS, extraction and the LEF check for all four cells and met every row of the
specification on the extracted block (SIGNOFF PASS). The cells measure 11250 um2 (``wmf_core``),
1264.3 um2 (``wmf_trim``) and 2405.2 um2 (``wmf_sink``), and the block 15885 um2 (114.93 by 137.79 um),
against the specification's 20000 um2; our target of 12000 um2 is missed and listed in
``signoff/pending``. The worst figure of each row, against the schematic's in the clean-clone CI run of
d6529c4, the last that judged the schematic:

.. list-table::
   :header-rows: 1

   * - row
     - extracted (73876ca)
     - schematic (d6529c4)
   * - ``i_out_high``
     - 100.9 (tt_res_high)
     - 100.9 (tt_res_high)
   * - ``i_out_high_diode_load``
     - 100.9 (tt_res_high)
     - 100.9 (tt_res_high)
   * - ``i_out_low``
     - 99.54 (tt_res_low)
     - 99.55 (tt_res_low)
   * - ``i_out_low_diode_load``
     - 99.56 (tt_res_low)
     - 99.57 (tt_res_low)
   * - ``mismatch_snk0``
     - 0.01632 (tt, sigma/mean of 40 samples)
     - 0.01641 (tt, sigma/mean of 40 samples)
   * - ``mismatch_snk1``
     - 0.01644 (tt, sigma/mean of 40 samples)
     - 0.01679 (tt, sigma/mean of 40 samples)
   * - ``mismatch_src0``
     - 0.01505 (tt, sigma/mean of 40 samples)
     - 0.01611 (tt, sigma/mean of 40 samples)
   * - ``mismatch_src1``
     - 0.01542 (tt, sigma/mean of 40 samples)
     - 0.01719 (tt, sigma/mean of 40 samples)
   * - ``startup_release``
     - 0.9997 to 1.001
     - 0.9999 to 1.001
   * - ``startup_time``
     - 12.12 (ss_res_low vdd=1.2)
     - 11.45 (ss_res_low vdd=1.2)
   * - ``supply_current``
     - 0.609 (ff_res_high)
     - 0.609 (ff_res_high)
   * - ``supply_sensitivity``
     - 0.00735 (ff_res_high)
     - 0.00741 (ff_res_high)
   * - ``supply_sensitivity_diode_load``
     - 0.007334 (ff_res_high)
     - 0.007393 (ff_res_high)
   * - ``tempco``
     - 2455 (fs_res_low)
     - 2339 (fs_res_low)
   * - ``trim_in_range``
     - 5.103 to 23.69
     - 5.096 to 23.68
   * - ``trim_range_high``
     - 1.366 (ff_res_high)
     - 1.366 (ff_res_high)
   * - ``trim_range_low``
     - 0.775 (ff_res_high)
     - 0.775 (ff_res_high)
   * - ``trim_step_min``
     - 1.419 (fs)
     - 1.419 (fs)
   * - ``zero_state``
     - 0.9999 (tt vdd=1.2)
     - 0.9999 (tt vdd=1.2)

The extracted wiring slows the start-up by about 6% (its t90 at ss with res low and 1.2 V rose from
11.45 to 12.12 us, against 50 us). The box tempco reads 5% higher on the extracted block. ``signoff sim``
of ``tempco`` on 73876ca at fs with res low gave the same current at -40 C on both netlists (86.31 nA) and
1.5% more at 125 C on the extracted one (126.56 against 124.67 nA), which points at the leakage of the
drain and source junctions that the extraction adds and the schematic lacks. The mismatch figures differ
by up to 10% of themselves, within the spread of a 40-sample estimate (about 11%), since signoff numbers
the extracted devices anew and so draws other samples from the same seeds. Every other figure moves by
less than 0.2% of its limit. The extraction holds no wire resistance (``parasitics = "c"`` for the top level),
so the vss star is held by the layout script and not seen by a simulation.

After the re-sizing on the fits over several widths (trim unit 4.69 um, see ``doc/sizer.rst``), the core's
new probe labels (``ys0``, ``ys1``, ``yf``) and the ``dc`` sweep run down from 1.8 V (see the comment in
``benches/wmf_ref/dc.sp``), ``signoff run signoff/wmf_ref.toml`` on commit 9c2a441 (2026-12-26, taskset -c
2-7, 28.3 minutes) ended in SIGNOFF PASS. Its worst figures on the extracted block: i_out 99.31 nA
(tt_res_low) to 100.64 nA (tt_res_high), supply_sensitivity 0.00735 (ff_res_high), startup_time 12.12 us
(ss_res_low, 1.2 V), zero_state 0.99986, startup_release 0.99976 to 1.0006, supply_current 0.6077 uA
(ff_res_high), mismatch sigma/mean 1.64 to 1.81% (40 samples at tt), trim range 0.775 to 1.366, trim_step_min
1.419% (fs), trim codes 5.24 to 23.81 needed, tempco 2455 ppm/C (stretch row, missed), area 15885 um2
(``wmf_trim`` 1265.6 um2). All six faults were caught; ``m_equals_m_prime`` read 1.53 to 3.02 nA. The
clean-clone CI run of the same commit on two cores ended in SIGNOFF PASS with the same worst figures.

Layout check
------------

``tools/layout_check GDS DESIGN NETLISTS`` (KLayout Python, run by ``$PYTHON_EXE``) checks the arrays that
``cells/wmf_ref/design.tcl`` names, from the GDS alone. It flattens each cell of the GDS, extracts its
transistors (gate = poly over diffusion, typed by lvtn and nwell), its res_xhigh_po units (poly under the
poly resistor marker and urpm) and its nets with KLayout's netlist extractor, and names each net by the
label on its metal. The cell's schematic netlist (``cells/CELL/CELL.spice``) then tells which labelled nets
the units of each group touch: an instance ``XG_...`` belongs to group ``G``, and a unit of two devices in
series is joined through its unlabelled middle node on both sides. A unit's place is the area centroid of
its gates (the middle of its body for a resistor), averaged over the devices of a stack. So the groups
come from the drawn shapes and their labels, not from the script that drew them. For this the core labels
the drains of the output copies, ``ys0``, ``ys1`` and ``yf``, as it does its other probes; without these
labels PS0, PS1 and PF touch the same nets and cannot be told apart.

It fails where the centroids of the matched groups of an array differ by more than 0.01 um in x or y,
where a row of an array, or a column of an array with a ring of dummies, lacks a dummy at either end,
where the units do not lie on the design's grid of rows and columns, where no merged tap shape of the
array's kind (tap and p+ implant for nfets and resistors, tap and n+ implant for pfets) holds the whole
array inside its outline and every unit in one of its holes, where a group's unit count differs from the
schematic's, and where an input is missing or cannot be read. ``make test`` runs it on the GDS of each cell
as the stages ``layout_check_wmf_core``, ``layout_check_wmf_trim``, ``layout_check_wmf_sink`` and
``layout_check_wmf_ref`` (the last checks all four arrays through the cells of the top level), one count
each. Its tests, ``tests/layout_check_test.py`` (stage ``layout_check_tests``), draw a small array of
nfet_01v8 units of their own (``tests/cases/layout_check/draw.py``) and hold: an offset just past 0.01 um
(0.011) and just inside (0.009), unequal offsets in x and y in both orders, a missing dummy at a row end
and at a column end, a ring with a gap, a ring whose li1 and implant are closed over a break in its tap, a
missing and a garbled GDS, design file and netlist, and a group that the layout lacks. One figure is held
to a hand calculation: the centroid of a three-unit group at known coordinates, moved by (0.3, -0.6) um,
is (18.1, 25.8) um. The fault ``tests/faults/core_ring_side_removed.patch`` (DR14) leaves out the right side
of the p+ ring around ``core_n`` on a copy of the cells; the check must then fail, and did in the clean-clone
CI run of 9c2a441, where all 18 of these tests passed.

The arrays as placed, read by the check from the GDS of ``make layout`` in the clean-clone CI run of 9c2a441
on 2026-12-26 (top row first, D a dummy):

.. list-table::
   :header-rows: 1

   * - array (cell)
     - unit
     - rows as placed
     - largest centroid offset
     - ring
   * - ``core_n`` (``wmf_core``)
     - nfet_01v8_lvt W 4 L 8
     - ``D D D D D D D D D`` / ``D D M2 M2 M2 M2 M2 D D`` / ``D M2 M2 M2 M1 M2 M2 M2 D`` /
       ``D D M2 M2 M2 M2 M2 D D`` / ``D D D D D D D D D``
     - 0.0000 um (M1, M2)
     - p+, closed
   * - ``mirror_p`` (``wmf_core``)
     - pfet_01v8_lvt W 3 L 20, two in series
     - ``D D D D D D D`` / ``D P1 P2 PS0 PS1 PF D`` / ``D PF PS1 PS0 P2 P1 D`` / ``D D D D D D D``
     - 0.0000 um (P1, P2, PS0, PS1, PF)
     - n+, closed
   * - ``sink_n`` (``wmf_sink``)
     - nfet_01v8_lvt W 4 L 20, two in series
     - ``D ND NS0 NS1 D`` / ``D NS1 NS0 ND D``
     - 0.0000 um (ND, NS0, NS1)
     - p+, closed
   * - ``trim_r`` (``wmf_trim``)
     - res_xhigh_po_0p69 L 4.69
     - ``D F x19 D`` / ``D F x19 D`` / ``D F x7 T4 x12 D`` / ``D T0 T1 T1 T2 x4 T3 x8 T4 x4 D``
     - not held (groups of 1 to 45 units; their centroids lie up to 21.24 um apart)
     - p+, closed

Every cell passed. Offsets print to 0.1 nm; the three matched arrays read 0.0000 um in both x and y.

What the check does not hold, or does not see:

- ``sink_n`` and ``trim_r`` are arrays of ``ring 0`` in the design: one dummy at each end of every row and
  no dummy row, to keep the block small (issue 12). Their columns end in active units (``sink_n``: NS1, NS0
  and ND at both ends of its three inner columns; ``trim_r``: every inner column). The plan asks for a dummy
  at both ends of every column too, so this is listed in ``signoff/pending`` as
  ``furrow:layout:column_dummies``. The check prints the column ends of these arrays and marks them
  ``not required``.
- The trim segments are not held to a common centroid (``matched {}`` on ``trim_r``): they are of 1, 2, 4,
  8 and 16 units, laid in order along the chain, and the trim code is calibrated per part. A gradient of
  sheet resistance across the array therefore changes the step sizes, which the check does not measure.
- Only the centroid is held, not the order of the units around it: a gradient of second order, or one
  across cells (the sink bank and the core's mirror sit in different cells), is not seen.
- Metal over the devices, wells and implants other than those that type a device, the spacing of dummies,
  the dummies' gate connection (a dummy is any unit of the array's type and size whose nets match those of
  the schematic's dummies) and the distance from a unit to its ring are not checked.
- A ring is one merged tap shape with holes; a ring made of tap that is closed only by metal counts as open.
  Nothing checks that the ring is contacted or tied to its supply (LVS does that for the tap nets).
- The other devices of the cells (cascodes, bias, start-up, switches) are in no array and not checked.
