Loop solver
===========

``furrow solve DESIGN --corner C --vdd FROM:TO:STEP`` solves the self-biased Widlar loop of a design file on one corner's fits and prints, for each supply, I_OUT, the supply sensitivity S, the region of each device and the kept root, then the same as a Tcl dict (``set solution {...}``) for the sizer.

Loop
----

The loop follows Fig. 4 and eq. (10) of "Low Current References with Supply Insensitive Biasing", section 3, with every device evaluated by the fitted model of ``doc/fitter.rst`` at its own V_GS, V_DS and V_SB. For a trial I_OUT:

- P1 (m' units, or the P1 count of ``pmos_groups``) carries I_OUT, which sets V_pg. Without a pfet cascode P1 is a diode and P2 sees V_SD = V_DD - V_ng, so the mirror's lambda at the real V_SD enters I_REF. With the pfet cascode of ``cascode_p`` both halves see the same V_SD.
- P2 and M1 meet at V_ng.
- M2 (m units) has its source at I_OUT R and its bulk at vss (``--bulk source`` ties it to the source, as eq. (13) assumes). Under the nfet cascode of ``cascode_n`` its drain sits at V_vc - V_GS of the cascode, with V_vc the sum of the two bias diodes' V_GS at the bias current.
- The residual is ln(I_M2 / I_OUT).

For the WTV form the design names ``m1_unit`` of another device type, and eq. (14) follows from the same loop with the threshold difference taken from the two types' fits.

The resistor is one res_xhigh_po or the trim chain at ``--code``: the fixed units, the units of every segment whose bit is clear, and the switch's fitted R_on (at V_GS = 1.5 V) across every segment whose bit is set.

The fits hold every device type on a grid of widths and lengths (see ``doc/fitter.rst``). A length between two fitted lengths interpolates ln I_D linearly in ln L, and a width between two fitted widths interpolates the current per unit width, ln(I_D / W), linearly in ln W, so a device between two widths and two lengths gets the bilinear interpolation of the four fits around it. A device at a fitted width and length is the fit itself. A width or length outside the fitted range fails, naming the device and the range. A stack of N equal devices is taken as one device of N times the length (I_D / N at the same voltages).

Every node of the loop is solved by Newton steps with the slopes of the EKV form itself: each device evaluation gives I_D and d ln I_D / d V_GS, d V_DS and d V_SB, worked out from the core, the table correction and the interpolation. The steps fall back to bisection where one leaves the bracket of the node, so that a node whose balance lies beyond an end of its range ends there as a bisection would. A node solve starts from its last solution carried to the new I_OUT by its slope and curvature, and ends at a step below 1e-9 V. From these slopes the loop's residual carries its slope in ln I_OUT too, so that no second operating point is needed for it.

``furrow::solve::options`` prepares every device of the loop once for a design and a corner: the fits around it, their weights and the fitted parameters as flat lists. A line of a device's lambda table, with the slopes of its monotone cubic, is worked out the first time an evaluation needs it and then kept, because a device visits few of the table's 91 lines. The currents are those of ``furrow::ekv::drain_current`` within rounding (``tests/solve.test`` holds the fitted and the interpolated device to 1e-12).

Roots
-----

Eq. (11) always has the zero root, which the solver lists as rejected and never returns. The full search scans the residual on a grid of ten points per decade of I_OUT from 1 pA to 10 uA, refines every sign change by Newton steps in ln I_OUT that fall back to bisection when a step leaves the bracket (at most 100 steps, ending below a residual of 1e-10), and keeps the stable root (residual falling through zero) with the largest current. Smaller stable roots and unstable roots are listed as rejected with their reason. A root below 1 pA is not bracketed and cannot be kept. Where no nonzero root exists, the solver fails with that message. Every loop has a count.

The grid needs only the sign of the residual, so its node solves end at a step below 1 mV, and a grid point whose residual is below 0.01 is solved again to 1e-9 V. The mirror and M1 do not depend on R or M2, so the grid keeps their solution for other designs with the same devices, supply and current, as the sizer's candidates have.

The full search runs only at the first supply point of a sweep. Every later point starts from the root of the point before, carried along by its S, and takes Newton steps in ln I_OUT held to a factor e^0.5 either side of that guess. It lists only the zero root as rejected. Where the steps find no falling crossing there, the full search runs after all. The two points 5 mV either side that S needs start the same way, and where only their current is needed the last Newton step from a residual below 1e-6 is taken without another operating point, since it lands within about 1e-12 of the root.

The sizer searches the grid from the top down (``point ... top``, ``sweep ... top``). It stops at the first falling crossing, which is the kept root of the full search, and lists only the roots above it. ``furrow solve`` searches the whole grid from the bottom, so that its first point lists every rejected root.

S is eq. (18) by a central difference of 5 mV on the solved loop. The closed forms eq. (12), (13), (15), (19) and (20) are functions of their own.

Device evaluations
------------------

The solver counts its device evaluations (``furrow::solve::count``, set to zero by ``furrow::solve::reset``, which also drops the kept first guesses and mirrors). One evaluation is one device at one bias, whatever number of fits its interpolation reads. The counts below are of the sized plain core of ``tests/cases/plain_sized`` and of ``cells/wmf_ref/design.tcl`` (the core loop alone) at tt over 1.2 to 1.8 V in 0.1 V steps, each point with the two solutions for its S, counted on 2026-12-26 with the solver before this change (by a wrapper around its ``device_current``) and after it:

.. list-table::
   :header-rows: 1

   * - sweep
     - first point
     - every later point
     - whole sweep
   * - plain core, before
     - 13,017
     - 3,562
     - 34,389
   * - plain core, full search first
     - 359
     - 38
     - 587
   * - plain core, search from the top first
     - 154
     - 38
     - 382
   * - wmf_ref core, before
     - 25,757
     - 5,480
     - 58,637
   * - wmf_ref core, full search first
     - 677
     - 34
     - 881

``tests/solve.test`` holds the plain core's sweep (full search first) to 587 evaluations, and the same check held to one evaluation fewer than the sweep takes must fail.

Outputs
-------

On a full reference (a design with ``pmos_groups``, ``sink_groups``, both cascodes and ``bias``, such as ``wmf_ref``) ``furrow solve`` also solves the four outputs of the bank and prints the current and S of each, after the core's table. The outputs copy pg, so the solver first solves the loop once more with every device at its own voltages (``lib/furrow/outputs.tcl``):

- P1 over P1C into pg and P2 over P2C into ng, the cascodes' gate at pc, so that each mirror half sees the V_SD that its cascode leaves it,
- the cascode bias: PVC, a copy on pg, feeds NB2 over NB1, which set vc, and NPC, a copy of NB1, feeds the diode PB, which sets pc,
- M2 under M2C, its gate at that vc.

These equations are solved together by Newton steps with the devices' own slopes: the unknowns are ln I_OUT, the node voltages (V_SG of P1, the sources of P1C and P2C, pc, the bias nodes, ng and M2's drain), ln of the bias current, of I_REF and of the pc branch, and the middle node of every stack of two. Each equation is a log ratio of two currents, and the steps end where every one is below 1e-12. A step is scaled down to at most 0.1 V (or 0.1 in ln I). The first point starts from one pass of single solves at the core solver's root, and every later solution from the one before, with the nodes under vdd moved by the change of supply. Before this change the nodes were relaxed in turn, each balance solved by the Illinois form of regula falsi, and the outputs of ``wmf_ref`` at tt over seven supplies took 344,464 device evaluations and 22.0 s, counted and timed with a wrapper around its ``device_current``. The Newton system takes 3,095 evaluations and 0.19 s (both on 2026-12-26, in one process pinned to one core), with every output's current within 1e-13 and its S within 1e-8 of the relaxation's.

From that loop each output is one branch into its pin:

.. list-table::
   :header-rows: 1

   * - output
     - branch
     - pin
   * - isrc0, isrc1
     - PS0 or PS1 (two pfet units, gate pg) under PS0C or PS1C (gate pc)
     - 0.5 V
   * - isnk0, isnk1
     - NS0 or NS1 (two sink units, gate nd) under NS0C or NS1C (gate vc)
     - V_DD - 0.5 V

The sink diode nd is fed by PF (two pfet units) over PFC into ND (two sink units) under NDC, whose drain is nd. The feed and the diode are one Newton system, and each output one more. The pins are those of ``benches/wmf_ref/dc.sp``. S of each output is eq. (18) by the same 5 mV central difference as the core's.

In this loop a stack of two units (the pfet units of the mirror and the bank, the sink units) is solved at its middle node: the unit at the source side at (V_GS, V_M, V_SB) and the one at the drain side at (V_GS - V_M, V_DS - V_M, V_SB + V_M) carry one current, V_M being one more unknown of the system. Taken as one device of twice the length, as the core's loop takes it, the stack's d ln I_D / d V_DS at V_DS near 0.23 V was 0.41 per V where ngspice gives 0.34 (pfet_01v8_lvt W 3, L 20 um, V_SG = 0.63 V, tt), and solved at its middle node 0.31 per V. ``tests/outputs.test`` holds the stack's current and slope to a second ngspice run of two units in series (``tests/cases/stack_point.sp``) within 1% and 10%, and the stack as a group of the Newton systems to the stack solved alone within 1e-9. Stacks of more than two units keep the form of one long device.

``furrow size`` takes its i_low, i_high and s_max rows from the outputs where a design has them, and its report lists the core's and each output's figures at every corner.

Checks
------

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - eq. (13) on the Table 2 parameters (R = 488 kOhm, m = 4, m' = 2, n_s = 1.05, V_th = 25 mV) against sympy
     - 37.285 nA, equal within 1e-9 (``tests/solve.test``)
   * - the solver in deep weak inversion with lambda = 0 and M2's bulk on its source (``tests/cases/weak_fits``), against eq. (13)
     - 50.0125 nA against 50.0122 nA, 7e-6 apart
   * - the plain core of ``tests/fixtures/wmf_core.sp`` at tt and 1.5 V against ngspice
     - I_OUT 98.72 nA against 98.67 nA, S 0.150 against 0.150
   * - the same core at 1.2 and 1.8 V
     - 95.66 and 101.58 nA against 95.60 and 101.55 nA
   * - the monotone cubic in V_DS on a table line written out in the test, against its value worked by hand at one point
     - 0.458333 (``tests/solve.test``), with a test that it is continuous across a point and stays monotone where the line is
   * - a device at a fitted width and length against its fit, and a device at W = 4 um, L = 6 um against the bilinear interpolation of the fits at W = 3 and 5 um and L = 4 and 8 um, written out in the test
     - equal within 1e-12 (``tests/solve.test``)
   * - pfet_01v8_lvt at W = 5.5 um and L = 2 um (between the fitted widths 5 and 7 um) at V_SD = 0.9 V, tt, against ngspice from 5 nA to 2 uA
     - within 1.1%, where the weights taken the wrong way round miss by up to 19% (the test holds 3%)
   * - eq. (19) against eq. (18) applied to eq. (12)
     - equal within 1e-5
   * - eq. (20) against eq. (18) applied to eq. (15)
     - within 2%, because eq. (20) is first order in lambda

The ngspice figures come from the deck in ``tests/fixtures/wmf_core.sp`` with measurements at 1.5 V added, run at tt on 2026-12-25. The solver's figures of the plain core and of ``wmf_ref`` come from ``bin/furrow solve`` on 2026-12-26 on the committed fits (``bin/furrow fit`` of 2026-12-26, over several widths, with the monotone cubic in V_DS). On the fits of one width per type and the linear interpolation in V_DS the plain core gave 98.58 nA and S 0.153 at 1.5 V, 95.44 nA at 1.2 V and 101.52 nA at 1.8 V. On ``cells/wmf_ref/design.tcl`` at code 16 and 1.5 V the solver gives a core current of 99.96 nA at tt (99.80 to 100.12 nA over the five corners), while signoff's ``dc`` bench measured outputs of 99.85 to 100.11 nA at tt on the schematic in the clean-clone CI run of commit 59040fc. The design's pfet groups set the mirror's units: P1 and P2 are two units each.

On 2026-12-26, each pinned to one core of this 8-core machine (``taskset -c 2``), ``bin/furrow solve tests/cases/plain_core.tcl --corner tt --vdd 1.2:1.8:0.3`` printed 3.4 s before the Newton steps with the devices' own slopes and 0.1 s after them, and ``bin/furrow solve cells/wmf_ref/design.tcl --corner tt --vdd 1.5:1.5:0.1``, one point with its outputs, 5.8 s and 0.1 s. The printed tables of both were the same before and after, as were those of seven more runs over 1.2 to 1.8 V (the plain cores of ``tests/cases`` and ``core_e``, the WTV core and ``wmf_ref`` at one or two corners each). In one process the seven-point sweep of the plain core of the table above takes 0.04 s, against 2.0 s before with the counting wrapper.

Outputs against the dc bench
----------------------------

``tests/track.test`` runs the circuit of ``benches/wmf_ref/dc.sp`` at code 16 on the schematic netlists, one ngspice launch per corner with the kit's models of that corner. The launch runs the bench's own control lines and then a sweep from 1.19 to 1.81 V in 5 mV steps, from which each output's current and S are taken at every 0.1 V from 1.2 to 1.8 V. The test holds every output's current to 2% and its S to 10% of the solver's at each of these points, so it is a gate on the outputs.

In the run of ``tests/track.test`` of 2026-12-26 (in ``tclsh tests/all.tcl``, on the committed fits and design) the currents were within 0.07% everywhere, and S missed by more than 10% at 100 of the 140 points (four outputs, seven supplies, five corners: 28 at tt and fs, 20 at ff, 16 at ss, 8 at sf):

.. list-table::
   :header-rows: 1

   * - corner
     - worst current error
     - worst S error, sources
     - worst S error, sinks
     - solver rows: outputs, s_max
     - dc bench rows: outputs, s_max
   * - tt
     - +0.05%
     - -20.8%
     - -16.6%
     - 100.05 to 100.28 nA, 0.00584
     - 100.00 to 100.26 nA, 0.00652
   * - ss
     - +0.07%
     - +23.2%
     - +18.4%
     - 100.15 to 100.38 nA, 0.00577
     - 100.08 to 100.31 nA, 0.00624
   * - ff
     - +0.03%
     - -20.9%
     - -16.9%
     - 99.98 to 100.24 nA, 0.00650
     - 99.94 to 100.24 nA, 0.00709
   * - sf
     - +0.05%
     - -11.3%
     - -9.3%
     - 99.92 to 100.18 nA, 0.00624
     - 99.87 to 100.15 nA, 0.00673
   * - fs
     - +0.06%
     - -34.4% (isrc0 and isrc1, 1.8 V)
     - -28.1% (isnk0 and isnk1, 1.8 V)
     - 100.20 to 100.39 nA, 0.00543
     - 100.14 to 100.38 nA, 0.00650

isrc0 and isrc1 agree with each other, as do isnk0 and isnk1, on both sides. The test holds the currents to 2% (``track-outputs``, a gate) and lists every S beyond 10% as a miss (``track-outputs-s``, a figure that does not fail): the S row is not met, and is listed in ``signoff/pending`` as ``furrow:solver:output_s`` with its best figure.

S is a few parts in a thousand here, and most of it comes from the change of a pfet unit's current with its V_SD near 0.23 V, where each output copy and P2 move a few mV per V away from P1. In an exploratory run of 2026-12-25 that is not kept, at tt and 1.2 V pc, y1 and y2 were within 0.3 mV of the bench's, vc was 12 mV low, and the movement of each output's cascode node against y1 (-8.0 against -7.8 mV per V) and of pc (0.968 against 0.975 V per V) agreed. So S follows d ln I_D / d V_SD of the units, that is the fits' table correction between its V_DS points of 0.2 and 0.3 V. Three attempts were made on it, each run through the same test:

.. list-table::
   :header-rows: 1

   * - attempt (2026-12-25)
     - points beyond 10%
     - worst S errors
   * - before: each stack as one device of twice the length, linear in V_DS
     - 118 of 140
     - -86.2% (fs), +106.9% (ss)
   * - 1: a refit with table points every 0.05 V of V_DS up to 0.6 V (exploratory, not kept)
     - not counted
     - -84% at tt and 1.8 V, and jumps where a device crosses a table point inside the 10 mV difference (+254% at fs and 1.4 V)
   * - 2: each stack of two solved at its middle node
     - 134 of 140
     - -28.4% (tt), +211.6% (ss), -46.8% (sf)
   * - 3: the stacks at their middle nodes and the monotone cubic in V_DS
     - 98 of 140 on the fits of 2026-12-25; 100 of 140 on the refit and re-sized design of 2026-12-26 (the table above)
     - -34.4% (fs), +23.2% (ss)

The third is kept. What is left has not been traced. A likely part, by reasoning only: the cubic passes through the table's points with slopes estimated from neighbours 0.1 V apart, while the kit's d ln I_D / d V_DS bends within that interval.

Tracking on own cores
---------------------

The tracking proof of ``doc/sizer.rst`` holds on sizes that the fitter swept. ``tests/track.test`` also solves eight plain cores of ``tests/cases/track_cores`` at other widths and lengths as well as at fitted ones (nfet_01v8_lvt units for M1 and M2, pfet_01v8_lvt units for P1 and P2) and sweeps their netlists from ``furrow netlist``'s writer in ngspice, the same way as the proof, at five corners and seven supplies. Every core has a nonzero root at every corner and supply. This is a figure, not a gate: the test fails only where a core cannot be solved or simulated, and it lists every point off by more than 10% as a miss in its output and in ``build/tests/track/misses.txt``. A point is within 10% where both its I_OUT and its S are.

In the run of ``tests/track.test`` of 2026-12-26 (in ``tclsh tests/all.tcl``, on the committed fits; W and L in um):

.. list-table::
   :header-rows: 1

   * - core
     - nfet W/L
     - pfet W/L
     - m, m'
     - worst I_OUT error
     - worst S error
     - points within 10%
   * - core_a
     - 0.42/0.5
     - 0.42/20
     - 8, 1
     - -0.0% (ss, 1.8 V)
     - -1.2% (fs, 1.6 V)
     - 35 of 35
   * - core_b
     - 1/1.5
     - 2/6
     - 8, 2
     - +1.0% (fs, 1.8 V)
     - +1.7% (ss, 1.4 V)
     - 35 of 35
   * - core_c
     - 2.5/3
     - 1.5/12
     - 4, 1
     - +0.3% (ff, 1.8 V)
     - +1.5% (ss, 1.2 V)
     - 35 of 35
   * - core_d
     - 6/6
     - 6/3
     - 16, 2
     - +0.4% (ff, 1.8 V)
     - +2.4% (ff, 1.2 V)
     - 35 of 35
   * - core_e
     - 10/12
     - 0.7/0.7
     - 8, 1
     - +0.6% (fs, 1.2 V)
     - -2.4% (fs, 1.8 V)
     - 35 of 35
   * - core_f
     - 20/20
     - 20/20
     - 4, 1
     - +0.2% (tt, 1.2 V)
     - -0.6% (ss, 1.6 V)
     - 35 of 35
   * - core_g
     - 4/2
     - 4/4
     - 8, 1
     - -0.0% (ff, 1.8 V)
     - -0.6% (ff, 1.8 V)
     - 35 of 35
   * - core_h
     - 15/0.8
     - 10/1.5
     - 16, 1
     - +0.6% (fs, 1.7 V)
     - +0.9% (ff, 1.2 V)
     - 35 of 35

Every point of every core is within 10%: I_OUT within 1.0% and S within 2.4%. In the runs of ``tclsh tests/track.test`` of 2026-12-26 on one core (``taskset -c 3``, so one job at a time) the own cores took 189.8 s (40 solver jobs, then 40 ngspice launches) before the Newton steps and 12.5 s after them, and the outputs of ``wmf_ref`` 112.5 s and 14.5 s. The test printed the same figures in both runs, and in two runs after the change the solver's predictions of the own cores moved by at most 3.4e-10 in I_OUT and 3.0e-8 in S. In the run of 2026-12-25 on the first fits over several widths, with the linear interpolation in V_DS, I_OUT had been within 4.7% and S had missed at 72 points: core_a at ss (every supply, worst -33.0%), core_b at every corner (worst -15.8%) and core_f at every point (worst +28.8%). The monotone cubic in V_DS took these misses away; these cores solve no stacks, so the stack at its middle node played no part.

Limits of the solver
--------------------

- The first point of a sweep still scans the grid of the full search: 154 to 677 device evaluations in the table above, against 34 to 38 for every later point.
- The table correction is a monotone cubic in V_DS through the table's points, whose slopes are estimates from the neighbouring points; S by a 5 mV difference still changes from point to point by more than the circuit's (0.1499 at 1.5 V, 0.1544 at 1.6 V and 0.1600 at 1.7 V on the plain core, on the committed fits; with the linear form it was 0.1493, 0.1507 and 0.1586).
- In the core's loop a stack of two devices is modelled as one device of twice the length, and the bias copy for the nfet cascode ignores the mirror's lambda; only the loop with outputs solves stacks of two at their middle nodes. Stacks of more than two units (the start-up's PU, 32 in series) keep the form of one long device everywhere.
- The outputs' S misses the dc bench by more than 10% at 100 of 140 points, by up to -34.4% (fs) and +23.2% (ss), after three attempts (see above). The currents are within 0.07%, so the sizer's current rows stand on the outputs, while its s_max row reads an S about a fifth to a third low at most corners.
- Widths and lengths between fitted ones are interpolated, not fitted. Against an exploratory ngspice sweep at tt (V_DS = 0.9 V, V_SB = 0, 41 widths from 0.42 to 20 um at L = 0.5, 2, 8 and 20 um, 2026-12-25, not kept), the solver's current at widths between the fitted ones missed by up to 3.1% for nfet_01v8_lvt and 4.9% for pfet_01v8_lvt (both at L = 0.5 um, W = 0.51 and 0.75 um), and by up to 1.0% and 2.0% at L = 8 and 20 um.
