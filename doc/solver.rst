Loop solver
===========

``furrow solve DESIGN --corner C --vdd FROM:TO:STEP`` solves the self-biased Widlar loop of a design file on one corner's fits and prints, for each supply, I_OUT, the supply sensitivity S, the region of each device and the kept root, then the same as a Tcl dict (``set solution {...}``) for the sizer.

Loop
----

The loop follows Fig. 4 and eq. (10) of "Low Current References with Supply Insensitive Biasing", section 3, with every device evaluated by the fitted model of ``doc/fitter.rst`` at its own V_GS, V_DS and V_SB. For a trial I_OUT:

- P1 (m' units, or the P1 count of ``pmos_groups``) carries I_OUT, which sets V_pg. Without a pfet cascode P1 is a diode and P2 sees V_SD = V_DD - V_ng, so the mirror's lambda at the real V_SD enters I_REF. With the pfet cascode of ``cascode_p`` both halves see the same V_SD.
- P2 and M1 meet at V_ng, found by bisection.
- M2 (m units) has its source at I_OUT R and its bulk at vss (``--bulk source`` ties it to the source, as eq. (13) assumes). Under the nfet cascode of ``cascode_n`` its drain sits at V_vc - V_GS of the cascode, with V_vc the sum of the two bias diodes' V_GS at the bias current.
- The residual is ln(I_M2 / I_OUT).

For the WTV form the design names ``m1_unit`` of another device type, and eq. (14) follows from the same loop with the threshold difference taken from the two types' fits.

The resistor is one res_xhigh_po or the trim chain at ``--code``: the fixed units, the units of every segment whose bit is clear, and the switch's fitted R_on (at V_GS = 1.5 V) across every segment whose bit is set.

A width scales the fitted current, a length between two fitted lengths interpolates ln I_D in ln L, and a stack of N equal devices is taken as one device of N times the length (I_D / N at the same voltages).

Roots
-----

Eq. (11) always has the zero root, which the solver lists as rejected and never returns. It scans the residual on a grid of ten points per decade of I_OUT from 1 pA to 10 uA, refines every sign change by Newton steps in ln I_OUT that fall back to bisection when a step leaves the bracket (at most 100 steps), and keeps the stable root (residual falling through zero) with the largest current. Smaller stable roots and unstable roots are listed as rejected with their reason. A root below 1 pA is not bracketed and cannot be kept. Where no nonzero root exists, the solver fails with that message. Every loop has a count.

S is eq. (18) by a central difference of 5 mV on the solved loop. The closed forms eq. (12), (13), (15), (19) and (20) are functions of their own.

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
     - I_OUT 98.58 nA against 98.67 nA, S 0.153 against 0.150
   * - the same core at 1.2 and 1.8 V
     - 95.44 and 101.52 nA against 95.60 and 101.55 nA
   * - eq. (19) against eq. (18) applied to eq. (12)
     - equal within 1e-5
   * - eq. (20) against eq. (18) applied to eq. (15)
     - within 2%, because eq. (20) is first order in lambda

The ngspice figures come from the deck in ``tests/fixtures/wmf_core.sp`` with measurements at 1.5 V added, run at tt on 2026-12-25. On ``cells/wmf_ref/design.tcl`` at code 16 and 1.5 V the solver gives a core current of 100.17 nA at tt (100.07 to 100.27 nA over the five corners), while signoff's ``dc`` bench measured outputs of 99.85 to 100.11 nA at tt on the schematic in the clean-clone CI run of commit 59040fc. The design's pfet groups set the mirror's units: P1 and P2 are two units each.

One supply point of the plain core took 0.23 s and about 18,000 device evaluations on this machine (timed on 2026-12-25 with the committed tt fits), and a point with its S takes three of these.

Limits of the solver
--------------------

- The grid scan and the bisections cost thousands of device evaluations per point, not tens. Newton steps take their slope by a difference, not from analytic derivatives.
- The table correction is piecewise linear in V_DS, so S by a 5 mV difference is uneven from point to point (0.1614 at 1.6 V and 0.1627 at 1.7 V on the plain core).
- A stack of two devices is modelled as one device of twice the length, and the bias copy for the nfet cascode ignores the mirror's lambda.
- Widths other than the fitted one and lengths between fitted ones are scaled and interpolated, not fitted.
