Device fits
===========

``furrow fit`` sweeps the kit's devices in ngspice and fits the figures that the solver and sizer read. It writes one file per corner, ``fits/sky130/CORNER.tcl``, which sets a Tcl dict ``fit``. Nothing in these files is typed in from a datasheet or a model card.

Sweeps
------

Every corner is one ngspice launch of ``fit/sweep.sp`` in its own folder under ``build/fit/``, with one thread. The launches run in parallel, as many as there are cores. The deck loads the kit's combined model set (``libs.tech/combined/sky130.lib.spice``), which is also the set that signoff simulates with, at the corner's ``_mm`` section with the mismatch switch off. The mismatch pairs are a second circuit that the same launch loads after the sweeps.

.. list-table::
   :header-rows: 1

   * - device
     - W (um)
     - lengths (um)
     - swept
   * - nfet_01v8_lvt
     - 4
     - 0.5, 1, 2, 4, 8, 20
     - V_GS -0.4 to 1.8 V by 10 mV, V_DS 0.05 to 1.8 V by 50 mV, V_SB 0 to 0.6 V by 0.1 V
   * - pfet_01v8_lvt
     - 4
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

Model
-----

The drain current is an EKV core times a table correction,

.. math::

   I_D = I_{core}(V_{GS}, V_{DS}, V_{SB}) \, e^{c(V_{DS}, i_c, V_{SB})}

The core takes its forward and reverse currents from V_P - V_SB and V_P - V_DB with the EKV interpolation ln(1 + e^(x/2))^2. The threshold follows the body effect, V_T = vt0 + gamma (sqrt(phi + V_SB) - sqrt(phi)), and the slope factor falls with V_SB as n = 1 + (n0 - 1) sqrt(phi / (phi + V_SB)). The slope factor also drifts with inversion level as (1 + i_c)^n_ic, because plain EKV missed the kit's moderate inversion by up to 45% (pfet_01v8_lvt, L = 2 um, tt, in an exploratory fit that is not kept). Mobility reduction is theta. The specific current is ``is`` at the fitted W and L, ``is_square`` per square, and k = is / (2 n0 U_T^2 W/L).

n0 is the steepest subthreshold slope of the sweep at V_SB = 0 and V_DS = 0.9 V. The other core parameters are fitted by least squares on ln I_D at V_DS = 0.9 V over every V_SB, between 0.1 nA and 3 uA. n_ic is held between -0.35 and 0.15, because a larger drift spreads the table's inversion levels too far apart in V_GS. ``core_error`` in each entry is the largest miss of the core alone over its fitting range. It is below 4% for nfet_01v8_lvt and nfet_03v3_nvt at L of 0.7 um and more, and reaches 36% for pfet_01v8_lvt at L = 2 um, whose moderate inversion the core does not follow. The table carries the rest.

The ``lambda`` entry holds, for every V_SB of the grid and for inversion levels at three per decade over the range that the check reads, ln I_D at 0.9 V (``anchor``) and d ln I_D / d V_DS on the intervals of the V_DS list 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9, 1.2, 1.5 and 1.8 V, all from the sweep. Inversion levels just past the ends of the V_GS sweep take the sweep carried on straight, so that the points at the ends interpolate between true levels. The correction c is ln(I_sweep / I_core) at the table's points, interpolated linearly in V_SB, ln i_c and V_DS.

Check
-----

The fitter fails, naming device, length, corner and point, where the model misses the simulated I_D by more than 5% at any point of the sweep between 5 nA and 2 uA. At the table's own points the correction is exact, so on the sweep grid the check measures the interpolation in inversion level and in V_DS. A V_SB between grid values is checked by a second ngspice run in ``tests/fit.test`` (V_SB = 0.05 V, V_DS = 0.5 V, nfet_01v8_lvt at L = 8 um), not by the fitter.

Figures
-------

From the run that wrote the committed files, ``bin/furrow fit`` on 2026-12-25: five corners, five ngspice launches at once on 8 cores, 34.6 s of simulation and 25.0 s of fitting, 59.7 s in all. The largest model error of each corner was 2.7% (tt), 2.7% (ss), 2.8% (ff), 2.6% (sf) and 2.7% (fs), each for pfet_01v8_lvt.

.. list-table:: Fitted at V_DS = 0.9 V
   :header-rows: 1

   * - corner
     - nfet_01v8_lvt L = 8 um: vt0 (V), n0, gamma (V^0.5)
     - nfet_03v3_nvt L = 0.9 um: vt0 (V), n0, gamma (V^0.5)
   * - tt
     - 0.3984, 1.219, 0.393
     - -0.0623, 1.147, 0.358
   * - ss
     - 0.4183, 1.220, 0.394
     - -0.0339, 1.147, 0.358
   * - ff
     - 0.3785, 1.218, 0.392
     - -0.0907, 1.146, 0.358
   * - sf
     - 0.3711, 1.219, 0.391
     - -0.1223, 1.146, 0.358
   * - fs
     - 0.4258, 1.219, 0.395
     - -0.0022, 1.147, 0.358

The kit's sf corner has the faster nfet and the slower pfet, as the table shows. A_VT at tt is 7.59 mV um for nfet_01v8_lvt, 13.9 mV um for pfet_01v8_lvt and 11.9 mV um for nfet_03v3_nvt. A_VT is the sigma of a pair's V_GS difference times sqrt(W L). Every corner uses the same seed, so the five files agree within 0.7%.

Second simulation and hand checks
---------------------------------

``tests/fit.test`` compares one figure of each kind with a second ngspice run or with the kit's own equations, at tt for nfet_01v8_lvt at L = 8 um.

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

- Each device is fitted at one width. The kit's models are binned in W, and the design's units use W = 6, 4 and 3 um, so a unit in another bin carries an error that the check does not see.
- The temperature is 27 C only. The tempco study needs -40 and 125 C.
- res_xhigh_po is fitted at the nominal sheet resistance only. The calibration at res high and res low will need fits there too.
- The kit's subthreshold slope is not constant. For nfet_01v8_lvt at L = 8 um the swing between 0.3 and 3 nA gives n = 1.267, 4% above n0, which is the steepest slope.
- vt0, gamma, phi, theta and n_ic trade against each other, so they are the model's parameters and not an extraction of the kit's threshold or body factor.
- nfet_03v3_nvt at L = 0.5 and 0.6 um sits at the n_ic bound of 0.15 at every corner, so its core misses by up to 12% and its table carries more of the current.
