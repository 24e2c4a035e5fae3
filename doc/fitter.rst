Device fits
===========

``furrow fit`` sweeps the kit's devices in ngspice and fits the figures that the solver and sizer read. It writes one file per corner, ``fits/sky130/CORNER.tcl``, which sets a Tcl dict ``fit``. Each transistor type is fitted on a grid of widths and lengths, held as ``mos TYPE {polarity P widths {W {lengths {L {...}}}}}``, and the solver interpolates between them (see ``doc/solver.rst``). Nothing in these files is typed in from a datasheet or a model card.

Sweeps
------

Every corner is one ngspice launch of ``fit/sweep.sp`` in its own folder under ``build/fit/``, with one thread. The launches run in parallel, as many as there are cores. The deck loads the kit's combined model set (``libs.tech/combined/sky130.lib.spice``), which is also the set that signoff simulates with, at the corner's ``_mm`` section with the mismatch switch off, through the model header described below. The mismatch pairs are a second circuit that the same launch loads after the sweeps.

Model header
------------

Every ngspice launch of the project's own (the fitter, ``furrow calibrate`` outside signoff, the tracking and bench tests) loads the models through ``furrow::kit::header KIT PROCESS RES ?MISMATCH?`` in ``lib/furrow/kit.tcl``. It reads the corner's section (or its ``_mm`` section) of ``sky130.lib.spice`` and writes it out as ``.param`` and ``.include`` lines with whole paths, leaving out the legacy discrete models under ``corners/``, which no cell of ours uses. A resistor corner takes the process section and swaps its passive files, as signoff does. The header is written into each run folder under ``build/`` and never committed. A ``.lib`` call of the same section took 3.4 to 4.1 s to load here on 2026-12-26, and the header 0.08 to 0.13 s (one nfet_01v8_lvt, tt, with and without ``set ngbehavior=hsa``).

``tests/kit.test`` holds the header to the kit's own ``.lib`` sections: the currents of nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8, nfet_03v3_nvt and res_xhigh_po at two or three bias points each (``tests/cases/header_devices.sp``) at the five process corners and the six resistor corners of the sign-off, and one Monte Carlo draw at ``tt_mm``, agree within 1e-6 relative. The kit pairs its passive corners with typical transistors only (sections ``hh`` and ``ll``), so at a process corner with high or low resistors the transistors are held to the process's section and the resistors to ``hh`` or ``ll``. Signoff's benches keep signoff's own header.

.. list-table::
   :header-rows: 1

   * - device
     - W (um)
     - lengths (um)
     - swept
   * - nfet_01v8_lvt
     - 0.42, 0.65, 1, 1.73, 3, 5, 7, 11.83, 20
     - 0.5, 1, 2, 4, 8, 20
     - V_GS -0.4 to 1.8 V by 10 mV, V_DS 0.05 to 1.8 V by 50 mV, V_SB 0 to 0.6 V by 0.1 V
   * - pfet_01v8_lvt
     - 0.42, 0.56, 1, 1.73, 3, 5, 7, 11.83, 20
     - 0.5, 1, 2, 4, 8, 20
     - the same, with the signs turned over
   * - nfet_03v3_nvt
     - 5
     - 0.5, 0.6, 0.7, 0.8, 0.9
     - the same
   * - nfet_01v8 (trim switch)
     - 8
     - 0.15
     - V_GS and V_SB as above, V_DS fixed at 10 mV
   * - res_xhigh_po
     - 0.35, 0.69, 1.41, 2.85, 5.73
     - 2, 4, 8, 16
     - 0.1 V across each
   * - pairs for A_VT
     - 4, 4, 5
     - 2, 2, 0.9
     - ten pairs of each type, twenty mismatch draws from seed 1, 10 nA

Every length is swept at every width of its type, so one launch carries 114 devices under sweep.

Widths
------

The widths of each transistor type come from the kit's own W bins, by ``furrow::kit::widths`` in ``lib/furrow/kit.tcl``. The fitter reads the ``.include`` lines of the corner's ``_mm`` section of the combined library, takes the first file that holds the device's subcircuit (``continuous/models_fet.spice`` for all three types), and collects the ``wmin`` and ``wmax`` of every ``.model`` inside that subcircuit. The kit bins nfet_01v8_lvt at 0.42, 1, 3, 5 and 7 um, pfet_01v8_lvt also at 0.55 um, and nfet_03v3_nvt at 0.42, 0.7, 1 and 4 um.

From a span of widths set per type in the kit table the rule picks:

- both ends of the span,
- every bin edge inside the span,
- the geometric middle, rounded to 0.01 um, of every interval between those that spans more than a factor of 2.

The fits sit on the edges because the kit's lvt models are continuous in W across an edge (within 0.3% of the current) but change their slope there, so interpolation between two edges stays inside one bin. In an exploratory sweep at tt on 2026-12-25 (not kept, V_DS = 0.9 V, V_SB = 0, 41 widths from 0.42 to 20 um at L = 0.5, 2, 8 and 20 um), log-linear interpolation of the sweep between the edges alone missed it by up to 9.1% (nfet_01v8_lvt, L = 0.5 um, between 0.42 and 1 um). With a middle in every bin wider than a factor of 2 the misses fell to 2.6% for nfet_01v8_lvt and 5.2% for pfet_01v8_lvt at L = 0.5 um, and to 2.1% at L = 2 um and more.

The span is 0.42 to 20 um for both lvt types, which covers every width of ``cells/wmf_ref/spec.tcl`` and its template. pfet_01v8_lvt takes its edge at 0.55 um 0.01 um higher, at 0.56 um. ngspice models a width on an edge by the bin below it, and at ff the kit's pfet_01v8_lvt bin below 0.55 um has a negative pclm from about W = 0.54 um upward, where ngspice stops with a fatal parameter check (seen on 2026-12-25 for every fitted length from 1 um up). nfet_03v3_nvt keeps the single width of 5 um, because no design of ours uses it yet (only the WTV stand-in ``tests/cases/wtv_core.tcl``, at W = 5 um). Its span can be widened in the kit table when ``wtv_ref`` is sized.

Model
-----

The drain current is an EKV core times a table correction,

.. math::

   I_D = I_{core}(V_{GS}, V_{DS}, V_{SB}) \, e^{c(V_{DS}, i_c, V_{SB})}

The core takes its forward and reverse currents from V_P - V_SB and V_P - V_DB with the EKV interpolation ln(1 + e^(x/2))^2. The threshold follows the body effect, V_T = vt0 + gamma (sqrt(phi + V_SB) - sqrt(phi)), and the slope factor falls with V_SB as n = 1 + (n0 - 1) sqrt(phi / (phi + V_SB)). The slope factor also drifts with inversion level as (1 + i_c)^n_ic, because plain EKV missed the kit's moderate inversion by up to 45% (pfet_01v8_lvt, L = 2 um, tt, in an exploratory fit that is not kept). Mobility reduction is theta. The specific current is ``is`` at the fitted W and L, ``is_square`` per square, and k = is / (2 n0 U_T^2 W/L).

n0 is the steepest subthreshold slope of the sweep at V_SB = 0 and V_DS = 0.9 V. The other core parameters are fitted by least squares on ln I_D at V_DS = 0.9 V over every V_SB, between 0.1 nA and 3 uA. n_ic is held between -0.35 and 0.15, because a larger drift spreads the table's inversion levels too far apart in V_GS. ``core_error`` in each entry is the largest miss of the core alone over its fitting range. Over the five corners it is below 7% for nfet_01v8_lvt (6.7% at W = 0.42 um, L = 20 um, tt) and below 4% for nfet_03v3_nvt at L of 0.7 um and more, and reaches 32% for pfet_01v8_lvt (W = 3 um, L = 2 um, tt), whose moderate inversion the core does not follow. The table carries the rest.

The ``lambda`` entry holds, for every V_SB of the grid and for inversion levels at three per decade over the range that the check reads, ln I_D at 0.9 V (``anchor``) and d ln I_D / d V_DS on the intervals of the V_DS list 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.2, 1.5 and 1.8 V, all from the sweep. Inversion levels just past the ends of the V_GS sweep take the sweep carried on straight, so that the points at the ends interpolate between true levels. The correction c is ln(I_sweep / I_core) at the table's points, interpolated linearly in V_SB and ln i_c, and in V_DS by a monotone cubic through the table's points (Fritsch and Butland's slopes, ``furrow::ekv::hermite``), so that d ln I_D / d V_DS, which sets S, has no jump at a point of the table. The linear form it replaced made the outputs' S of ``wmf_ref`` jump by tens of percent across V_DS = 0.2 V (see ``doc/solver.rst``).

Check
-----

The fitter fails, naming device, width, length, corner and point, where the model misses the simulated I_D by more than 5% at any point of the sweep between 5 nA and 2 uA. It also fails, naming the device, where one of the kit's models fails ngspice's parameter check, because ngspice then skips the analyses but exits cleanly. At the table's own points the correction is exact, so on the sweep grid the check measures the interpolation in inversion level and in V_DS. A V_SB between grid values is checked by a second ngspice run in ``tests/fit.test`` (V_SB = 0.05 V, V_DS = 0.5 V, nfet_01v8_lvt at L = 8 um), not by the fitter.

Figures
-------

From the run that wrote the committed files, ``bin/furrow fit`` on 2026-12-26 with taskset -c 0-3: five corners, four ngspice launches at once (the cores that taskset leaves), 154.9 s of simulation and 460.2 s of fitting, 615.5 s in all. The first fit over W, on 2026-12-25 with taskset -c 4-7 and the linear V_DS interpolation, took 538.3 s (159.1 s and 378.4 s); the refit was needed because the model's error figures of each entry changed with the monotone cubic in V_DS (the fitted parameters and tables do not depend on it). Before the fits over W, the same command on the same cores took 135.1 s (83.5 s and 51.6 s) on 2026-12-25, and 59.7 s with five launches at once on 8 cores. The largest model error of each corner was:

.. list-table::
   :header-rows: 1

   * - corner
     - largest error
     - at
   * - tt
     - +2.88%
     - pfet_01v8_lvt, W = 0.42 um, L = 20 um
   * - ss
     - -3.01%
     - nfet_01v8_lvt, W = 0.42 um, L = 20 um
   * - ff
     - +2.54%
     - nfet_03v3_nvt, W = 5 um, L = 0.5 um
   * - sf
     - +3.35%
     - pfet_01v8_lvt, W = 0.56 um, L = 20 um
   * - fs
     - -2.89%
     - pfet_01v8_lvt, W = 0.42 um, L = 20 um

With the linear interpolation in V_DS the largest errors had been 3.13 to 3.90%, and with one width per type (4 um for the lvt types) 2.6 to 2.8%, each for pfet_01v8_lvt.

.. list-table:: Fitted at V_DS = 0.9 V
   :header-rows: 1

   * - corner
     - nfet_01v8_lvt W = 5 um, L = 8 um: vt0 (V), n0, gamma (V^0.5)
     - nfet_03v3_nvt L = 0.9 um: vt0 (V), n0, gamma (V^0.5)
   * - tt
     - 0.3876, 1.199, 0.392
     - -0.0623, 1.147, 0.358
   * - ss
     - 0.4071, 1.199, 0.394
     - -0.0339, 1.147, 0.358
   * - ff
     - 0.3681, 1.198, 0.391
     - -0.0907, 1.146, 0.358
   * - sf
     - 0.3600, 1.199, 0.390
     - -0.1223, 1.146, 0.358
   * - fs
     - 0.4146, 1.199, 0.394
     - -0.0022, 1.147, 0.358

The kit's sf corner has the faster nfet and the slower pfet, as the table shows. A_VT at tt is 7.59 mV um for nfet_01v8_lvt, 13.9 mV um for pfet_01v8_lvt and 11.9 mV um for nfet_03v3_nvt. A_VT is the sigma of a pair's V_GS difference times sqrt(W L). Every corner uses the same seed, so the five files agree within 0.7%.

Second simulation and hand checks
---------------------------------

``tests/fit.test`` compares one figure of each kind with a second ngspice run or with the kit's own equations, at tt for nfet_01v8_lvt at W = 5 um and L = 8 um. It also holds the width rule to a made-up model file, one case at each of its limits, and a missing or garbled model file fails. The interpolation between widths is checked against a second ngspice run in ``tests/solve.test`` (see ``doc/solver.rst``).

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - tolerance
   * - vt0
     - V_GS at the core's current at V_GS = vt0, found in a 1 mV sweep
     - 3 mV
   * - n0
     - steepest subthreshold slope of a 1 mV sweep between 0.1 nA and 1 uA
     - 2%
   * - gamma, phi
     - V_GS shift at 10 nA from V_SB 0 to 0.1 V
     - 10%
   * - lambda
     - d ln I_D / d V_DS from 1.04 and 1.06 V at i_c = 1
     - 10%
   * - R_on
     - 5 mV across the switch at V_GS = 1.8 V
     - 2%
   * - resistor
     - 2000 Ohm per square over W - 0.056 um and L - 0.0592 um, heads of 188.2 / (W_eff + 1.41) Ohm, at W = 0.69 um
     - 0.5% on the length term, 5 Ohm on the ends
   * - A_VT
     - sqrt(2) times the kit's per-device mismatch parameter
     - 15%

Limits of the fits
------------------

- Widths between the fitted ones are interpolated, not fitted, and the fitter's check reads only the fitted widths. ``doc/solver.rst`` gives the misses of the interpolation.
- At ff the kit's pfet_01v8_lvt cannot be simulated from about W = 0.54 to 0.55 um (see Widths). The solver still interpolates there, between the fits at 0.42 and 0.56 um.
- nfet_03v3_nvt is fitted at W = 5 um only, so the solver fails for any other width of it.
- A fit over widths takes about four times as long as one of one width, and each corner's file is about 1.8 MB. One corner alone took 279.5 s with one launch (ff, ``bin/furrow fit --corners ff`` on 2026-12-25 with taskset -c 4-7), which is also about what the reproduction test of ``tests/fit.test`` adds to the tests.
- The temperature is 27 C only. The tempco study needs -40 and 125 C.
- res_xhigh_po is fitted at the nominal sheet resistance only. The calibration at res high and res low will need fits there too.
- The kit's subthreshold slope is not constant. For nfet_01v8_lvt at W = 4 um and L = 8 um the swing between 0.3 and 3 nA gives n = 1.267, 4% above the steepest slope.
- vt0, gamma, phi, theta and n_ic trade against each other, so they are the model's parameters and not an extraction of the kit's threshold or body factor.
- nfet_03v3_nvt at L = 0.5 and 0.6 um sits at the n_ic bound of 0.15 at every corner, so its core misses by up to 12% and its table carries more of the current.
