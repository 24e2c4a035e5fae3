Layouts of wmf_ref
==================

Every cell of ``wmf_ref`` is drawn by a Magic Tcl script in its folder, ``cells/NAME/layout.tcl``, which
sources ``cells/wmf_ref/design.tcl`` and the layout library ``cells/lib/layout.tcl``. The library holds what
any cell needs: device cells from the kit's Magic generators, placement and turning, terminals, vias,
metal2 lanes and metal3 trunks, taps and closed rings, pins and labels. ``cells/lib/README.md`` lists its
procedures. A cell's script holds only its own placement. ``make layout`` draws ``wmf_core`` and
``wmf_trim`` into ``build/``; the sink bank and the top level are not drawn yet (``furrow:cell:wmf_sink``
and ``furrow:cell:wmf_ref`` in ``signoff/pending``).

wmf_core
--------

The core, its cascode bias and the start-up, drawn from the arrays ``core_n`` and ``core_p`` of the design
file. Moving the shared procedures into the library left its size unchanged: 81.57 by 137.92 um,
11250 um2, read from the GDS drawn by ``make layout``.

wmf_trim
--------

The trim resistor: 45 fixed units and the five binary segments of 1, 2, 4, 8 and 16 units, each unit a
res_xhigh_po_0p69 of 4.68 um drawn by the kit's generator at exactly that length, since the model has no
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
``extracted`` stage of ``make test`` and fails unless all 84 units of ``trim_r`` are there, each at the
design length within 1 nm. Its cases are in ``tests/tools.test``.

The fault ``trim_segment_shorted`` draws metal1 from the top tap of the 16-unit segment to its bottom tap,
through the gap between the rows. DRC passes with it, and signoff's LVS of ``wmf_trim`` fails: a run of
``signoff run --only lvs,drc`` on a copy with the patch applied printed "res_xhigh_po: 5 in the layout, 6
in the schematic (parallel ones as one)" with the nets ``r44`` and ``r60`` unmatched.

Extracted trim in the block
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``trim`` bench (all 32 codes at 1.8 V) at tt, once with every cell a schematic and once with the
extracted ``wmf_core`` and ``wmf_trim`` in place of theirs, both by ``tools/extracted_runs.tcl`` on the
layouts of this change:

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
load that slows the start-up. The ``extracted`` stage of ``make test`` runs the same bench at every corner
with both cells extracted, beside ``dc`` and ``startup``, and prints the figures without judging them.
