Layouts of wmf_ref
==================

Every cell of ``wmf_ref`` is drawn by a Magic Tcl script in its folder, ``cells/NAME/layout.tcl``, which
sources ``cells/wmf_ref/design.tcl`` and the layout library ``cells/lib/layout.tcl``. The library holds what
any cell needs: device cells from the kit's Magic generators, placement and turning, terminals, vias,
metal2 lanes and metal3 trunks, taps and closed rings, pins and labels. ``cells/lib/README.md`` lists its
procedures. A cell's script holds only its own placement. ``make layout`` draws ``wmf_core``,
``wmf_trim`` and ``wmf_sink`` and then the top level ``wmf_ref``, which places the three, into ``build/``.

Floorplan
---------

The block is three cells side by side: ``wmf_core`` at the left, ``wmf_trim`` at the lower right and
``wmf_sink`` above the trim, 0.61 um apart. The outlines are read from the GDS of ``make layout`` (KLayout's
bounding boxes, which include 0.12 um of implant on each side, as signoff's area figures do), in um:

::

      y
    126.7                               +-----------------------------+ 126.7
    115.9 +------------------------+    | wmf_sink 55.5 x 87.3        |
          | mirror_p     | P rows  |    | sink_n 4 x 5 slots, its     |
          | 4 x 7 slots  |         |    | cascodes in a column beside |
          |              +---------+    | the top row of dummies      |
          |              | N side  |    +-----------------------------+ 39.3
          +--------------+---------+    +-----------------------------+ 39.0
          | core_n 5 x 9 slots     |    | wmf_trim 55.8 x 39.1        |
     -0.1 +------------------------+    +-----------------------------+ -0.1
          -0.1                  87.4    87.7                      143.5   x

    wmf_core is 87.5 x 116.1, the block 143.6 x 126.8

.. list-table::
   :header-rows: 1

   * - part
     - before the array dummies, um2
     - with them (fbcedb8), um2
     - packed (this change), um2
     - architecture's estimate, um2
   * - ``wmf_core``
     - 81.6 x 137.9 = 11250
     - same
     - 87.5 x 116.1 = 10156
     - 4500 without rings and routing
   * - ``wmf_trim``
     - 32.4 x 39.1 = 1266
     - 55.8 x 39.1 = 2181
     - same
     - 1500 (resistor and trim)
   * - ``wmf_sink``
     - 26.2 x 91.7 = 2405
     - 50.6 x 93.0 = 4705
     - 55.5 x 87.3 = 4844
     - 3000 (bank)
   * - channels and the strips beside the cells
     - 964
     - 976
     - 1030
     - 40% for rings and routing
   * - ``wmf_ref``
     - 115.2 x 137.9 = 15885
     - 138.6 x 137.9 = 19112
     - 143.6 x 126.8 = 18210
     - 12600

The mirror takes 3.3 times the architecture's estimate: its 28 slots are each two pfets of W 3 and L 20 in
series. The cells alone add up to 17180 um2, so no placement of the three reaches the design target of
12000 um2 (``signoff/pending``, ``furrow:target:area``).

The sizer's estimate (``furrow::size::drawn_area``) counts the slots of each array with its dummies at the
library's pitches, the rings and the loose devices. For the committed design (CK at 1.5/1.5) it gives 18427
um2 in ``cells/wmf_ref/size_report.txt``, 1.2% above the drawn 18210 um2 (signoff's figure in the sign-off
run started at 18:33 on 2026-12-26).

.. image:: datasheet/layout.png

The picture is drawn from the GDS by ``tools/datasheet.py`` (``make datasheet``).

Empty fields
~~~~~~~~~~~~

The empty fields are the rectangles of 4 um or more on both sides that hold no diffusion, tap or poly,
measured from the GDS with KLayout's Python (a raster of those layers on a 0.1 um grid, the largest empty
rectangle taken out in turn; the script is not in the repository). Metal may run over them. In the block
before the packing attempts below (19112 um2):

.. list-table::
   :header-rows: 1

   * - where
     - from (x, y) to (x, y), um
     - size, um
     - area, um2
   * - PU band, right of PU
     - (43.4, 115.8) to (80.6, 137.1)
     - 37.2 x 21.3
     - 792
   * - right of the sink, where the trim is wider
     - (133.2, 38.9) to (138.5, 137.8)
     - 5.3 x 98.9
     - 524
   * - N side, top
     - (58.6, 71.8) to (80.8, 86.2)
     - 22.2 x 14.4
     - 320
   * - P side, right of the long devices
     - (67.4, 94.2) to (80.6, 115.3)
     - 13.2 x 21.1
     - 279
   * - above the sink
     - (81.2, 133.2) to (133.2, 137.8)
     - 52.0 x 4.6
     - 239
   * - sink, beside its cascodes
     - (98.4, 127.5) to (132.7, 132.6)
     - 34.3 x 5.1
     - 175
   * - N side, three more fields
     - within (58.6, 34.6) to (80.8, 71.8)
     - 10.7 x 15.8, 7.3 x 20.9, 9.2 x 8.0
     - 396
   * - trim, above its switches
     - (83.4, 9.4) to (88.9, 38.4)
     - 5.5 x 29.0
     - 160
   * - P side, beside the cascodes
     - (72.1, 88.5) to (80.6, 93.6)
     - 8.5 x 5.1
     - 43

They add up to 2927 um2, of which 1829 um2 lie in ``wmf_core``. Before this change the block held
2885 um2 of such fields, the same 1829 um2 in the core.

The start-up of DR15 (``doc/startup.rst``) and the packing attempts below were drawn after this table, and
the fields were not measured again.

Packing attempts
~~~~~~~~~~~~~~~~

Diffusion, tap and poly alone cover 12982 um2 of the block before this change, merged, so no packing of the
present devices reaches 12000 um2. The dummies fill much of it. At the slot pitches of the scripts they take
about 8280 um2: 28 slots of 8.90 by 5.00 um in ``core_n``, 18 of 7.93 by 21.65 um in ``mirror_p``, 14 of
9.84 by 21.65 um in ``sink_n`` and 88 of 1.17 by 9.37 um in ``trim_r``.

Three packings were drawn on a copy of the tree on 2026-12-26, each on top of the one before, after the
start-up of DR15. Every state passed signoff's DRC, LVS and extraction and ``tools/layout_check`` on all
four cells. The areas are signoff's figures.

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - ``wmf_core``, um2
     - ``wmf_sink``, um2
     - ``wmf_ref``, um2
   * - before
     - as drawn in fbcedb8 with the new start-up
     - 11250
     - 4704.9
     - 19112
   * - 1
     - PU folded into two stacks of 16 in the right column, with PVC, PB and PINV beside the first half and
       PK beside the second, the short switches and cascodes below, NS moved to the N side's third row
     - 10156
     - 4704.9
     - 19272
   * - 2
     - cells 0.61 um apart instead of 1.5 um
     - 10156
     - 4704.9
     - 19025
   * - 3
     - the sink's three cascodes in a column beside its array instead of a row above it
     - 10156
     - 4843.6
     - 18210

The first attempt alone made the block larger, because the trim and sink (133.4 um tall) still set its
height while the core grew wider. The third pays only after the first. 0.6 um between the cells fails met2.2
(the sink's metal2 ``vss`` strap in the channel against the ends of the core's metal2 lanes), and 0.5 and
0.4 um also fail met1.2. All three are kept. The block is now 94% cells. Below 18210 um2 the cells must
shrink, with the two levers that none of the attempts took:

- A dummy of one device instead of a two-device stack at the column ends of ``sink_n``. The netlist writer
  and ``tools/layout_check`` would have to take a dummy of part of a unit there.
- Mirror and sink units of L 10 in place of L 20: about half their arrays (some 2300 and 2000 um2), with
  sigma/mean rising by about 1.4 times, from 1.5 to 1.8% to some 2.3 to 2.6% against the 3% of the mismatch
  rows. This needs a re-sizing, and the trimmed rows to be run again.

wmf_core
--------

The core, its cascode bias and the start-up, drawn from the arrays ``core_n`` and ``core_p`` of the design
file: 87.50 by 116.07 um, 10156 um2, read from the GDS drawn by ``make layout`` (81.57 by 137.92 um before
the fold of PU).

- The mirror stands at the left over the core array, and a right column of three n-well rows beside it:
  the first half of PU (16 pfets in series) with PVC and PB; the second half, turned back under the first
  and joined to it across a break in the middle tap, with PK; then PA and the five P cascodes. ``j`` leaves
  PU from the left end of its second half.
- The N side below the right column holds three rows in a p-tap ring: the n cascode M2C with its dummies,
  NB2 and CK; the turned two-device stack MA with NB1, NPC and the injectors NKC, NKG and NKV, each a step
  above the one before so that its wires pass over the lower devices' contacts; and NSU, NSD and NS. NSU
  sits left of NSD so that their ``nsd`` strips face each other under one metal1 bar. NKG and NKV take vdd
  from a trunk on PA's source strip.

wmf_trim
--------

The trim resistor: 45 fixed units and the five binary segments of 1, 2, 4, 8 and 16 units, each unit a
res_xhigh_po_0p69 of 4.69 um (4.68 um before the re-sizing on the fits over several widths) drawn by the
kit's generator at exactly that length, since the model has no head resistance and one unit is 1.55% of
R(16) (DR13 in ``doc/design_review.rst``).

- One array, ``trim_r`` in the design file, with ``ring 0``: four rows of 41 slots, 164 in all. The top and
  bottom rows are dummies, so every column ends in a dummy at both ends, and every row has a dummy at both
  ends. The first inner row holds 39 fixed units, the second the last 6 fixed units and the segments of 16,
  8, 4, 2 and 1 units, then two spare dummies. The units run as one chain from ``s`` along the first inner
  row from the left and back along the second. A full row holds an odd number of units, so it ends on the
  contact right above the first one of the row below. The script checks the dummy rows and row ends, that
  spare dummies only follow the chain's end, and that the chain runs through the fixed units and then the
  segments from 16 down, and fails otherwise. The netlist writer checks that ``trim_r`` holds the fixed
  count and 2^B units of each segment.
- Units sit 0.48 um apart across and 0.52 um along, the spacings of the generator's own arrays, inside a
  closed p+ tap ring 0.48 um from the units. Every dummy has both ends on the ring: a metal1 bar runs along
  each contact row of the two dummy rows from one side of the ring to the other, and in the inner rows a
  bar joins the end dummies to the nearest side.
- The chain's last unit has its bottom contact joined to the spare dummy beside it, whose contact bar
  carries ``vss`` to the ring.
- The five nfet_01v8 switches (W 8, L 0.15) stand upright in a row at the bottom left, in a closed ring of
  their own that runs the array's height and shares its right side with the array's ring. Each drain joins
  the next switch's source, so the switches sit in series at the ``vss`` end as the schematic has them, and
  each is across its segment. The switch gates stay below 10 um, under the ``s`` run of the level above.
- The top node of each segment reaches its switch strip on a metal2 lane of its own height inside the
  strips, with via1 at both ends. All five top nodes lie on the top contacts of the second inner row, so
  each lane climbs to its node on a metal2 jog at the node's x. The lane of the rightmost node runs lowest,
  so no lane crosses another one's jog. The script checks this and fails on a crossing. The links between
  units are metal1.
- Ports ``s``, ``vss`` and ``trim4`` to ``trim0`` are labelled on metal1.
- The cell is 55.76 by 39.11 um (2181 um2, 1266 um2 before the column dummies), read from the GDS drawn
  by ``make layout``. The spare slots, the second dummy row and the switch column cost the difference.

Checks on the trim layout
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's LVS merges series resistors and holds sizes to 1%, so it would pass a unit drawn 0.5% long,
which moves R(16) by about 0.5%. ``tools/trim_lengths.tcl`` reads the extracted ``wmf_trim`` in the
``trim_lengths`` stage of ``make test`` and fails unless a unit of ``trim_r`` is there for each of its
slots (164), each at the design length within 1 nm. Its cases are in ``tests/tools.test`` and take the slot
count from the design file. ``signoff extract signoff/wmf_ref.toml wmf_trim`` and then
``tclsh tools/trim_lengths.tcl build/extracted/wmf_trim.spice cells/wmf_ref/design.tcl`` on the layout of
this change printed "164 units of sky130_fd_pr__res_xhigh_po_0p69, each at l=4.69".

The fault ``trim_segment_shorted`` draws metal1 from the top tap of the 16-unit segment to its bottom tap.
Both taps are on the top contacts of the second inner row, so the strip rises from each into the gap above
that row and runs along it, 0.14 um from the contacts on either side. On a copy with the patch applied,
Magic's full DRC of the redrawn ``wmf_trim`` found nothing, and netgen (the kit's setup) on Magic's
extraction against the schematic printed "Netlists do not match" with net ``r44`` unmatched. These two
runs were made by hand, not by signoff. Before this change, ``signoff run --only lvs,drc`` on a copy with
the patch applied printed "res_xhigh_po: 5 in the layout, 6 in the schematic (parallel ones as one)" with
the nets ``r44`` and ``r60`` unmatched.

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

- One array, ``sink_n`` in the design file, with ``ring 0``: four rows of five slots, a row of dummies,
  ``D ND NS0 NS1 D``, ``D NS1 NS0 ND D`` and another row of dummies, so every row and every column has a
  dummy at both ends. Each group's two slots are centred on the array's centre, and the script fails
  otherwise. The 14 dummy slots are the stacks ``SD_0`` to ``SD_13`` of the netlist.
- A slot is a stack of the two devices turned and side by side, as in the core's mirror, 0.3 um apart and
  joined on the side away from the rail. Slots sit 0.4 um apart across. A column slot, one device above
  the other, would make the four rows 178 um tall, higher than the core.
- The upper two rows keep their rail strips on top, the lower two at the bottom. A slot is 20.6 um tall, so
  a p-tap row runs between every two rows (and under the cascodes): with a tap on one side only,
  n-diffusion would lie 15 um or more from a p-tap (LU.2). Each slot's rail strip reaches its tap on metal1.
- Each dummy has its rail-side strips and its gates under one metal1 bar on its tap, all on ``vss``. Its
  inner node stays a net of its own, as in the schematic.
- The whole cell sits in one closed p+ tap ring. The three cascodes stand upright in a column beside the
  top row of dummies, NDC lowest.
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
``xd``, ``x0`` and ``x1`` are labelled on their trunks as probes. Magic splits the ``nd`` trunk into
rects at its vias, so the level above reads the whole trunk with ``paint_run`` when it checks that the
trunk reaches the core's ``nd`` height.

The cell is 50.59 by 93.00 um (4705 um2, 2405 um2 before the column dummies), read from the GDS drawn by
``make layout``. The 10 dummy slots of the two new rows take 2130 um2 of it (slots of 9.84 by 21.65 um).

wmf_ref
-------

The top cell places the three cells as their own scripts drew them and wires them on metal4, which no cell
uses. It reads each cell's pins and trunks from the cell's ``.mag``, so a redrawn cell moves its wires
with it.

- ``wmf_core`` stands at the left. ``wmf_trim`` sits at its lower right, with its switch ring facing the
  point where M1's source meets the core's ring, and ``wmf_sink`` sits above the trim. The cells keep
  0.61 um apart, so that their rings stay separate. At 0.6 um the sink's metal2 ``vss`` strap in the
  channel comes closer than met2.2 allows to the ends of the core's metal2 lanes. The floorplan above gives their outlines.
- The ``vss`` return is a star at M1's source. The core's ``vss`` pin marks the via where M1's source lane
  meets the core's ring. A metal1 strap joins the trim's ring to that point, and the sink's ring reaches it
  on its own metal2 strap through the gap between the core and the trim. The trim's return then carries
  the trim's own current alone, and neither the core's nor the sink's current flows between M1's source
  and the bottom of the trim (DR12 in ``doc/design_review.rst``).
- ``s`` runs from the trim's top contact up to metal4 and over to the core's ``s`` trunk. ``nd`` runs
  straight on metal4 from the core's cascode drain to the sink's ``nd`` trunk. The sink's ``vc`` pad sits at
  its top, above the core's ``vc`` trunk, so ``vc`` runs over the core at the pad's height and down onto the
  top of the trunk.
- The inner nets that the benches set or probe (``pg``, ``ng``, ``pc``, ``x``, ``j``, ``k`` and ``nb1``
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

With the dummies at the column ends of ``sink_n`` and ``trim_r`` (2026-12-26, on 8938989 with this change
in the working tree, taskset -c 1-3), ``signoff run signoff/wmf_ref.toml --only drc,lvs,pex --out
build/signoff_area`` passed DRC, LVS and extraction for all four cells and printed
``wmf_trim.area_um2=2180.8 wmf_sink.area_um2=4704.9 wmf_core.area_um2=11250 wmf_ref.area_um2=19112``. The
block is 138.58 by 137.91 um, within the specification's 20000 um2. ``signoff sim signoff/wmf_ref.toml mc``
(40 samples at tt, on the extracted block) ran before and after the change, on the same commit:

.. list-table::
   :header-rows: 1

   * - row
     - before (sigma/mean)
     - after (sigma/mean)
     - change
   * - ``mismatch_snk0``
     - 0.01645
     - 0.01777
     - +8.0%
   * - ``mismatch_snk1``
     - 0.01809
     - 0.01811
     - +0.1%
   * - ``mismatch_src0``
     - 0.01691
     - 0.01772
     - +4.8%
   * - ``mismatch_src1``
     - 0.01684
     - 0.01669
     - -0.9%

No row rose by more than a tenth. The kit's mismatch model has no gradient, so the placement of the
units does not enter these figures. The sources moved as much as the sinks although ``wmf_core`` was not
redrawn (its GDS is the same shape for shape), which shows the draw of new samples when the extracted
devices are numbered anew. ``signoff sim signoff/wmf_ref.toml trimmed`` (40 parts, each trimmed on
``isrc0``) gave 97.05 to 103.95 nA before the change and 96.57 to 102.66 nA after it, both within the 96
to 104 nA of the trimmed rows. The runs before the change used the GDS of 8938989 in a copy of that
commit.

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
where a row or a column of an array lacks a dummy at either end (whether the design adds a ring of
dummies or, with ``ring 0``, gives them in its rows), where the units do not lie on the design's grid of rows and columns, where no merged tap shape of the
array's kind (tap and p+ implant for nfets and resistors, tap and n+ implant for pfets) holds the whole
array inside its outline and every unit in one of its holes, where a group's unit count differs from the
schematic's, and where an input is missing or cannot be read. ``make test`` runs it on the GDS of each cell
as the stages ``layout_check_wmf_core``, ``layout_check_wmf_trim``, ``layout_check_wmf_sink`` and
``layout_check_wmf_ref`` (the last checks all four arrays through the cells of the top level), one count
each. Its tests, ``tests/layout_check_test.py`` (stage ``layout_check_tests``), draw a small array of
nfet_01v8 units of their own (``tests/cases/layout_check/draw.py``) and hold: an offset just past 0.01 um
(0.011) and just inside (0.009), unequal offsets in x and y in both orders, a missing dummy at a row end
and at a column end, the same array described with ``ring 0`` and its dummies in its rows
(``design_ring0.tcl``), which passes and fails on a missing dummy at the bottom or top end of a column or
at a row end, an array of ``ring 0`` drawn and netlisted with dummies at its row ends only
(``design_row_ends.tcl``), which fails on its three inner columns, a ring with a gap, a ring whose li1 and implant are closed over a break in its tap, a
missing and a garbled GDS, design file and netlist, and a group that the layout lacks. One figure is held
to a hand calculation: the centroid of a three-unit group at known coordinates, moved by (0.3, -0.6) um,
is (18.1, 25.8) um. The fault ``tests/faults/core_ring_side_removed.patch`` (DR14) leaves out the right side
of the p+ ring around ``core_n`` on a copy of the cells; the check must then fail, and did in the clean-clone
CI run of 9c2a441, where all 18 tests of that time passed. With this change there are 23, and
``$PYTHON_EXE tests/layout_check_test.py`` passed all of them (2026-12-26). The case of dummies at the row
ends only passed the check as it was before this change, which marked such column ends ``not required``.

The arrays as placed, read by the check from the GDS of ``make layout`` with this change (2026-12-26, run
as ``$PYTHON_EXE tools/layout_check build/CELL/CELL.gds cells/wmf_ref/design.tcl cells`` for each of the
four cells; top row first, D a dummy):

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
     - ``D D D D D`` / ``D ND NS0 NS1 D`` / ``D NS1 NS0 ND D`` / ``D D D D D``
     - 0.0000 um (ND, NS0, NS1)
     - p+, closed
   * - ``trim_r`` (``wmf_trim``)
     - res_xhigh_po_0p69 L 4.69
     - ``D x41`` / ``D F x39 D`` / ``D D D T0 T1 T1 T2 x4 T3 x8 T4 x16 F x6 D`` / ``D x41``
     - not held (groups of 1 to 45 units; their centroids lie up to 26.33 um apart)
     - p+, closed

Every cell passed, and every row and column of the four arrays has a dummy at both ends (``core_n`` 5
rows and 9 columns, ``mirror_p`` 4 and 7, ``sink_n`` 4 and 5, ``trim_r`` 4 and 41). Offsets print to 0.1
nm; the three matched arrays read 0.0000 um in both x and y. The dummies number 28 (``core_n``), 18
(``mirror_p``), 14 (``sink_n``) and 88 (``trim_r``).

What the check does not hold, or does not see:

- The trim segments are not held to a common centroid (``matched {}`` on ``trim_r``): they are of 1, 2, 4,
  8 and 16 units, laid in order along the chain, and the trim code is calibrated per part. A gradient of
  sheet resistance across the array changes the step sizes, which the check does not measure. The next
  section gives what a gradient of 1% does to them.
- Only the centroid is held, not the order of the units around it: a gradient of second order, or one
  across cells (the sink bank and the core's mirror sit in different cells), is not seen.
- Metal over the devices, wells and implants other than those that type a device, the spacing of dummies,
  the dummies' gate connection (a dummy is any unit of the array's type and size whose nets match those of
  the schematic's dummies) and the distance from a unit to its ring are not checked.
- A ring is one merged tap shape with holes; a ring made of tap that is closed only by metal counts as open.
  Nothing checks that the ring is contacted or tied to its supply (LVS does that for the tap nets).
- The other devices of the cells (cascodes, bias, start-up, switches) are in no array and not checked.

Trim segments under a gradient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We do not draw the trim segments on a common centroid. Each part is trimmed by its own calibration, which
measures the part's current and picks the code (``doc/calibration.rst``), so a gradient of sheet
resistance only has to leave every step positive and above the 0.5% of ``trim_step_min``. A common
centroid of T0 to T4 and F would put T0's single unit at the array's centre and spread every other
segment around it. The chain would then leave its rows, and most links between units would need a metal
run of their own between the rows, which the present pitch of 0.52 um between rows does not hold.

The figures below come from ``$PYTHON_EXE cells/wmf_trim/gradient.py build/wmf_trim/wmf_trim.gds
cells/wmf_ref/design.tcl`` (2026-12-26, on the GDS of this change). It reads the unit bodies from the GDS,
puts them on the grid of ``trim_r``, gives each unit 14.76 kOhm times 1 plus 1% of its place along the
gradient (0 at one outer unit centre of the array and 1 at the other, 46.8 um apart across and 28.1 um
along), and applies the trim law I(c) = I(16) (R(16) / R(c)) ^ g with g = 1.0884 and 113 Ohm for each closed
switch (``doc/calibration.rst``, tt). A step is I(c + 1) / I(c) - 1. A gradient named +x rises to the right.

.. list-table::
   :header-rows: 1

   * - gradient of 1%
     - smallest step
     - largest step
     - step 15 to 16
     - step moved most, of itself
   * - none
     - 1.4408% (0 to 1)
     - 2.4004% (30 to 31)
     - 1.8568%
     - 0
   * - +x
     - 1.4344%
     - 2.3890%
     - 1.9646%
     - +5.80% (15 to 16)
   * - -x
     - 1.4472%
     - 2.4121%
     - 1.7487%
     - -5.82% (15 to 16)
   * - +y
     - 1.4383%
     - 2.3936%
     - 1.8527%
     - -0.28% (30 to 31)
   * - -y
     - 1.4433%
     - 2.4075%
     - 1.8605%
     - +0.29% (30 to 31)
   * - +x+y
     - 1.4359%
     - 2.3907%
     - 1.9226%
     - +3.54% (15 to 16)
   * - -x-y
     - 1.4458%
     - 2.4104%
     - 1.7907%
     - -3.56% (15 to 16)
   * - +x-y
     - 1.4378%
     - 2.3959%
     - 1.9255%
     - +3.70% (15 to 16)
   * - -x+y
     - 1.4439%
     - 2.4051%
     - 1.7877%
     - -3.72% (15 to 16)

The smallest step stays at codes 0 to 1 in every case and falls to 1.434% at worst, nearly three times
the 0.5% of ``trim_step_min``. The step that moves most is the major carry, by 5.8% of itself for a
gradient along the rows, because the centroid of T4 lies 18.1 um to the right of that of T3 to T0 together.
Along the columns all five segments share a row, so their steps move by 0.3% at most. Without a gradient
the law gives 1.441% for the smallest step, against 1.430% simulated at tt on the schematic (table above).
The trim of 84 slots before this change gave 1.433% at worst and moved the major carry by 5.0% at most, from
the same script run on its GDS.
