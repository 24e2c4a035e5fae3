Design review findings
======================

We keep here our own record of the findings of the design review of the plan, DR1 to DR9, of the cases
from the second review, and of the review of the built block, DR10 to DR20. Each entry gives the failing case, how severe it is, the fix we carry, and the test or
run that covers it. Where that part is not built yet, the entry names the part that will cover it, and the item
stands in ``signoff/pending``. Figures of ``wmf_ref`` in the first two tables come from ``signoff run
signoff/wmf_ref.toml`` inside the clean-clone CI run of commit 59040fc on 2026-12-25, on the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix in the design
     - covered by
   * - DR1
     - A core with no start-up stays parked, yet a t90 taken against its own 200 us value and a zero-state
       operating point both passed, so the start-up fault could not fail.
     - blocker
     - ``startup`` bench: t90 against the operating current of an ``op`` run, and zero_ratio_min from the
       ramp run and from a ``uic`` run from the zero state with the supply up, both at 1.2 and 1.8 V.
     - Rows ``startup_time`` and ``zero_state``. The fault ``startup_opened`` (injector drain open in
       netlist and layout) must fail ``spec:zero_state`` in ``signoff run``. The bench tests in
       ``tests/benches.test`` run the deck on a parked stand-in, which must give a ratio near 0 and no t90.
   * - DR2
     - Fits and solver without body effect put the solver 22% high and the sized R 20% high.
     - blocker
     - Body factor in the fitter, each device at its own V_SB in the solver.
     - The fitter fits gamma and phi at every length and corner (``doc/fitter.rst``), and
       ``tests/fit.test`` holds the fitted V_GS shift from V_SB 0 to 0.1 V to a second ngspice run within
       10%. The solver evaluates M2 at V_SB = I_OUT R, and ``tests/solve.test`` checks that the bulk at vss
       gives at least 5% less current than the bulk at the source, and that the plain core of the
       feasibility deck comes within 3% of ngspice (0.1% at tt and 1.5 V, ``doc/solver.rst``). ``furrow size``
       now sets the core and trim units of ``wmf_ref`` with M2's bulk at vss.
   * - DR3
     - A trim unit of 1.3% of R(16) misses the 0.80 range bound, and the 1/R law is off by 1.5% at the ends.
     - major
     - Trim unit R(16)/60 (60 units at code 16, 45 fixed), five segments at the vss end with nfet_01v8
       switches. ``furrow calibrate`` picks the code by I(c) = I(16) (R(16) / R(c))^g with g from the
       solver (1.088 at the design point, ``doc/calibration.rst``).
     - Own rows ``trim_range_low`` (at most 0.80), ``trim_range_high`` (at least 1.20) and
       ``trim_step_min`` from the ``trim`` bench, all 32 codes at every corner, the resistor corners
       included. The ``dc``, ``tempco``, ``dc_diode`` and ``mc`` benches run the calibration first, and the
       own row ``trim_in_range`` holds the code it needs within 0 to 31. ``tests/calibrate.test`` holds the
       law's current at the picked code to a second simulation within 1% at tt and at tt with high
       resistors.
   * - DR4
     - ``m=`` on a kit device gives all units one mismatch draw, about twice the true sigma of a pair.
     - major
     - Every multi-unit device of the schematic is written as repeated unit instances, no ``m=``.
     - The ``mc`` bench on the netlist as written. ``tests/netlist.test`` runs 200 mismatch draws of a
       4-unit diode written with ``m=`` and as four instances, and holds their sigma ratio near 2 (1.83 in
       the run of 2026-12-25).
   * - DR5
     - A current-limited 60 nA kick gave t90 of 68 to 90 us at code 0 and 1.2 V.
     - blocker
     - The start-up latch kicks ``ng``, ``vc`` and ``pg`` until a ratio of two copies of the core's currents
       releases it (DR15), so only PU's few nA flow once the core runs.
     - Row ``startup_time`` at code 0, 1.2 and 1.8 V, every corner (design target 20 us).
   * - DR6
     - WTV headroom at sf and 1.2 V and its trim margin.
     - blocker for wtv_ref
     - Not built yet.
     - ``wtv_ref:*`` rows in ``signoff/pending``.
   * - DR7
     - About 150 kit loads and an unbounded sizer put CI over its hour.
     - major
     - One ngspice launch per bench run, transients only where a row needs them, and ``make test`` prints
       the time of each stage.
     - ``tests/stages.sh`` prints each stage's time in every CI run.
   * - DR8
     - Uncascoded bank copies reach S of 0.033 to 0.037.
     - minor
     - Every isrc copy and the sink feeder PF sit under a pfet cascode (gate pc), and the sink copies under
       an nfet cascode (gate vc).
     - Row ``supply_sensitivity`` (design target 0.03), and the own row ``supply_sensitivity_diode_load``.
   * - DR9
     - The fault ``m_equals_m_prime`` plants nothing when its build re-sizes or does not rebuild.
     - minor
     - Its build runs ``furrow netlist`` and ``make layout`` from the patched design file, with no sizing
       step.
     - The fault ``m_equals_m_prime`` in ``signoff/wmf_ref.toml`` sets m to m' (both 1) in ``design.tcl``,
       turns the other M2 slots into dummies, and must fail ``spec:i_out_low``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 54

   * - case
     - failing case
     - answer
     - what we did
   * - 1
     - The WTV trim unit is sized from the spread over the binding corners, which use nominal resistors,
       so a part at the resistor's low corner cannot be trimmed to 104 nA.
     - not built yet
     - The rule goes into the sizer and ``wtv_ref``: the trim range covers the corner spread times the
       res_xhigh_po spread of 2000 +/- 300 Ohm per square, plus mismatch, and the trimmed current is checked
       at res high and res low on every binding corner. Listed in ``signoff/pending``.
   * - 2
     - No bench looks at codes other than 16 and 0, so a swapped pair of segments passes sign-off.
     - fixed
     - The ``trim`` bench runs all 32 codes at every corner, with the own rows ``trim_range_low``,
       ``trim_range_high`` and ``trim_step_min``. The fault ``trim_segments_swapped`` exchanges the 4-unit
       and 8-unit switches and must fail ``spec:trim_step_min``. Six resistor corners (tt high and low, ss
       low, ff high, sf high, fs low) hold every row, and the calibration picks codes 24 and 5 there.
   * - 3
     - A pfet diode load leaves the sink outputs less headroom than the 0.5 V of the benches.
     - already handled
     - The sink diode ND is a wide-swing diode. Its drain sits under the cascode NDC, whose gate is vc, the
       same as that of the output cascodes NS0C and NS1C, so ND and the copies NS0 and NS1 see the same
       V_DS of about 0.29 V while the pin keeps NS0C and NS1C in saturation. The own bench ``dc_diode``
       loads each isnk pin with a pfet_01v8_lvt W/L 2/4 diode and each isrc pin with an nfet_01v8_lvt 2/4
       diode. At sf and 1.2 V the sink pin sits at 0.561 V, as the case says, and the outputs stay at 99.78
       to 100.02 nA with S of 0.0066, against 99.76 to 100.03 nA and 0.0066 in the ``dc`` bench. The rows
       ``i_out_low_diode_load``, ``i_out_high_diode_load`` and ``supply_sensitivity_diode_load`` keep the
       case.
   * - 4
     - The feed copy of P1 and the sink mirror are in no matched array.
     - already handled
     - ``design.tcl`` puts the feed copy PF in the ``mirror_p`` common-centroid array with P1, P2, PS0 and
       PS1, and the sink diode ND with NS0 and NS1 in the common-centroid ``sink_n`` array. ``mirror_p`` is
       drawn in ``wmf_core`` inside a ring of dummies. ``sink_n`` is drawn in ``wmf_sink`` with a row of
       dummies above and below its two rows and a dummy at each end of every row (``D ND NS0 NS1 D`` over
       ``D NS1 NS0 ND D``). ``tools/layout_check`` reads these groups from the GDS, holds their centroids
       together within 0.01 um and requires a dummy at both ends of every row and column (see
       ``doc/layout.rst``).

Review of the built block
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - finding
     - failing case
     - severity
     - fix in the design
     - covered by
   * - DR10
     - The start-up latch was armed only while CJB held ``jb`` low, so a 3 ms or 10 ms supply ramp left the
       core parked at tt, ss and sf.
     - blocker
     - The latch is armed by PU, a static pull-up of 5 to 52 nA on ``j`` (32 pfet_01v8_lvt 0.42/20 in
       series, gate at vss) that NS, now three times M1, overpowers once the core runs. CJB grew to 20/5 so
       that the latch still wins on the 10 us ramp at 125 C. The latch of DR15 keeps PU and drops CJB and
       the inverter. ``doc/startup.rst`` gives the sizing.
     - Row ``zero_state``: the ``startup`` bench takes the lowest ratio of ramps of 10 us, 1 ms and 10 ms, a
       ``uic`` run with the latch released and a brown-out to 0.2 V, at 1.2 and 1.8 V on every corner. The
       bench tests run stand-ins that park only on the slow ramps and only after the brown-out.
   * - DR11
     - The ``uic`` run started with ``jb`` at 0, that is with the latch armed, and without vdd in its
       initial conditions, so the run began with a supply step that kicked every node coupled to vdd.
     - major
     - The ``uic`` run starts with ``j`` at 0, the sense node ``k`` at vdd (``jb`` at vdd before DR15) and
       vdd itself at its value. The former
       ``startup_released`` bench and its known miss are folded into the ``startup`` bench.
     - Row ``zero_state``. The own row ``startup_release`` holds ``held_ratio``, the current 200 us after a start
       with the latch set near the running point (an operating point from that state until 2026-12-26), to
       0.99 to 1.01, so that a second stable state fails. The bench test
       ``startup-uic-supply-up`` fails on a bench without vdd in the initial conditions.
   * - DR12
     - The top level can break the loop voltage through the ground return.
     - major
     - ``cells/wmf_ref/layout.tcl`` makes ``vss`` a star at M1's source: the trim's ring is strapped on
       metal1 to the via where M1's source lane meets the core's ring, the sink's ring reaches that point on
       its own metal2 strap, and the block's ``vss`` pin sits there. The trim's return carries only the
       trim's own current, so no other current flows between M1's source and the bottom of the trim.
     - Every row is run on the extracted ``wmf_ref``. The extraction is capacitance only for the top level
       (``parasitics = "c"``), so it does not see a wire's resistance in the return; the star is held by
       the layout script, not by a check.
   * - DR13
     - Trim unit lengths must be drawn exactly, since the model has no head resistance.
     - major
     - ``cells/wmf_trim/layout.tcl`` draws every unit with the kit's generator at the design length
       (4.69 um). signoff's LVS holds sizes to 1% after it merges series resistors, so a unit drawn 0.5%
       long, which moves R(16) by about 0.5%, would pass it. ``tools/trim_lengths.tcl`` reads the extracted
       ``wmf_trim`` in the ``trim_lengths`` stage of ``make test`` and fails unless a unit is there for each
       of the 164 slots of ``trim_r``, each at the design length within 1 nm.
     - ``tools/trim_lengths.tcl`` with its cases in ``tests/tools.test`` (a unit 1.1 nm long or short, a
       missing unit, a unit of another width, a garbled length). The fault ``trim_segment_shorted`` (met1
       across the 16-unit segment) fails signoff's LVS of ``wmf_trim``, which sees the merged chain
       change.
   * - DR14
     - An open guard ring passes DRC, LVS and extraction.
     - major
     - ``tools/layout_check`` fails where no merged tap shape of the array's kind holds the array inside
       its outline and every unit in a hole; ``make test`` runs it on the GDS of every cell.
     - ``tests/faults/core_ring_side_removed.patch`` leaves out the right side of the p+ ring around
       ``core_n`` on a copy of the cells; ``tests/layout_check_test.py`` rebuilds ``wmf_core`` from it with
       Magic and requires the check to fail. Its own cases include a ring with a gap and a ring closed in
       li1 over a break in its tap.
   * - DR15
     - The start-up did not fire after a supply dip: back on a 10 us ramp from 0.2 V held for 100 us, the
       output took 112 us to 90% at ss and 120 us at sf, 1.2 V. ``ng`` kept 0.3 V through the dip, NS copied
       the creeping core into about PU's current, and the latch released at PU's current over three, which
       spreads tenfold over supply and corner.
     - blocker
     - The latch releases on a ratio: MA, a copy of the M2 array on ``s``, against PK, a copy of P1, on the
       sense node ``k``, so only once M2 carries less than about three times M1's current (near 60% of the
       running current). PA arms ``j`` while ``k`` is low. The kick lifts ``ng`` and ``vc`` and pulls ``pg``
       down through the diode NSD, so M2 keeps its drain voltage and no state with the kick on is stable
       (``doc/startup.rst``).
     - The ``startup_long`` bench times the start from ``ng`` and ``k`` at 0.3 V and nine chained dips, each
       from the start of its return ramp, under the own rows ``startup_time_long`` (50 us) and
       ``zero_state_long`` (read 50 us after each return), with ``startup_release`` on its held operating
       point. Bench tests on stand-ins: back 60 us after a return fails, 45 us passes, back only after the
       read-out fails ``zero_state``.
   * - DR16
     - No row held a trimmed part with its mismatch: the current rows run without mismatch and the
       mismatch rows hold sigma/mean at a fixed code.
     - major
     - The ``trimmed`` command bench runs ``furrow calibrate`` on each Monte Carlo sample, reading isrc0
       alone as a tester trims a part on one pin, then sweeps the four outputs from 1.2 to 1.8 V at the
       picked code.
     - Own rows ``trimmed_low`` and ``trimmed_high`` hold every one of the 40 samples at tt to 96 to
       104 nA. ``tests/calibrate.test`` runs the bench on the stand-in: outputs 2% apart pass, one output
       4.1% above or below the trimmed one reads 104.1 or 95.9 nA, parts that need a code past either end
       read outside the rows, and a calibration that prints a code that is no number fails.
   * - DR18
     - The dc bench settled on false points at -40 C: one point near 1.3 V read 4.2 uA with ``s`` at
       -0.62 V between points of 99 nA.
     - major
     - The dc and dc_diode benches check every sweep: no step of 10 mV may move the mean of the outputs by
       2% of the sweep's largest, and ``s`` may not fall below -1 mV. An unsettled sweep is run again at the
       default gmin and then at the lower gmin with more Newton steps; if none settles, the run stops with
       an error and prints no figure. At ss and sf at -40 C on the schematic the second setting settled.
     - Bench tests on ``tests/cases/dc_unsettled.sp``: a point 4% or 2.1% above its neighbours at every
       setting fails the run, 1.9% passes and is measured, ``s`` at -2 mV fails and at -0.5 mV passes.
       ``make crossings`` runs the bench at ten crossings (``doc/crossings.rst``).
   * - DR19
     - The start-up benches took the operating current from one ``op``. At ss and -40 C with 1.8 V it
       settled on a false point (isnk0 153 nA and isrc0 125 nA against 66.5 nA running, ``make crossings``
       of 2026-12-26), so every ratio of ``startup_long`` read 0.43; with res high the ``startup`` bench
       read 0.39 and no t90. The latch-set check was an ``op`` too, and at ss with res low and 1.8 V it
       failed to converge after 14 minutes of gmin and source stepping (sign-off run of 17:04).
     - major
     - Both benches read the operating current 300 us into a transient that starts from the operating
       point (its node voltages set as initial conditions), which falls back from a false point. The
       latch-set check is a 200 us run from the latch set near the running point.
     - Rows ``startup_release``, ``zero_state`` and ``zero_state_long`` at every corner; the crossings
       ss_cold and ss_cold_res_high at 1.8 V (``doc/crossings.rst``). The bench tests of
       ``tests/benches.test`` hold the stand-ins' operating current and held ratio as before.
   * - DR20
     - From the zero state with the supply up (``j`` at 0, ``k`` at vdd) at -40 C and 1.2 V the core
       reaches 90% only after the 200 us read: at 249 us at ss in a 20 ms run of the bench's deck, and
       not by 200 us at sf and at ss with res high. PU charges ``j`` slowly at -40 C, NKG then lifts
       ``ng`` only to about 0.37 V, and the core creeps until NS releases ``j``.
     - major (outside the binding corners)
     - Not mended. A smaller CK, the lever that shortened this start at 27 C (``doc/startup.rst``,
       Sizing), slowed the return from the 0 V dip at fs in an earlier trial; it was not tried at -40 C.
     - Listed in ``signoff/pending`` as ``furrow:crossing:zero_state_cold`` with its figures.
   * - DR21
     - The documents named no output load. A pfet_01v8 diode at 1.2 V takes isnk below the sink cascodes'
       saturation, and capacitance on the outputs lengthens the start.
     - minor
     - None. The datasheet and start-up note name the loads.
     - No bench.
