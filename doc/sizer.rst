Sizer, netlist writer and tracking proof
========================================

``furrow size SPEC`` sizes a plain WMF core (Fig. 4 of "Low Current References with Supply Insensitive Biasing", no cascodes, M2's bulk at vss) from a spec file, and ``furrow netlist DESIGN`` writes its netlist. For ``wmf_ref`` the sizer picks the core unit and the trim unit over a small grid, and takes the cascodes, bias, bank, start-up and arrays from the spec's template. ``furrow netlist`` writes the four cells of ``wmf_ref`` (``wmf_core``, ``wmf_trim``, ``wmf_sink`` and the top level) as well.

Sizing
------

The spec names the cell, the target current, the corners, the nominal corner and supply, the supply range, the design targets and a grid of m, m', unit widths and lengths. For every grid point with m > m' the sizer:

- sets the resistor's length so that I_OUT is the target at the nominal corner and supply (I_OUT goes as 1/R, so each step scales the length by I_OUT / target, at most 25 steps),
- screens it at the nominal point with the Pelgrom estimate of sigma(I_OUT) / I_OUT from the fitted A_VT,
- and ranks the survivors by area (twice the gate area of every device plus 2 um times the resistor's length).

The survivors, smallest first, are solved at every corner over the supply range. The first that meets every target is written to ``OUT/design.tcl``, with ``OUT/size_report.txt`` giving each row and its margin at each corner.

The sizer searches the solver's grid from the top down at the first resistor length of a candidate and at the first supply of each corner, and starts every other solution from the one before it (see ``doc/solver.rst``): the next resistor length from the target current, the screening point from the target, and every further supply from the supply before. The kept root is the one of the full search.

.. list-table:: Rows
   :header-rows: 1

   * - row
     - figure
   * - i_low, i_high
     - least and greatest I_OUT over the supply range, or of every output's current where the design has outputs (see ``doc/solver.rst``)
   * - s_max
     - greatest S of eq. (18), of I_OUT or of every output
   * - headroom
     - M2's V_DS at the lowest supply less 2 U_T sqrt(i_c + 1/4) + 3 U_T
   * - supply_current
     - greatest I_OUT + I_REF
   * - sigma
     - offset of M1 against the M2 array and of the pfet mirror, turned into dI / I = dV / (I_OUT R), nominal corner only

The netlist writer puts every multi-unit device down as repeated unit instances, never with ``m=``, for plain cores and for ``wmf_ref``. ``tests/netlist.test`` runs 200 mismatch draws of a 4-unit diode in both forms. In the run of 2026-12-25 the ``m=`` form had a sigma of 2.35 mV and the four instances 1.29 mV, a ratio of 1.83, where 2 is expected.

Tracking proof
--------------

``tests/cases/plain_spec.tcl`` was sized by ``bin/furrow size tests/cases/plain_spec.tcl --out tests/cases/plain_sized`` on 2026-12-25 in 51.2 s, screening 60 of 64 grid points. It chose m = 8, m' = 1, nfet_01v8_lvt units of W/L 2/4, pfet_01v8_lvt units of 1/8 and a res_xhigh_po of 0.69 by 227.9 um (719 kOhm at tt). ``tests/track.test`` sweeps that netlist in ngspice at all five corners from 1.85 down to 1.15 V in 5 mV steps, takes S by the same 5 mV central difference as the solver, and compares I_OUT and S at every 0.1 V from 1.2 to 1.8 V with the solver. The comparison fails past 10% either way. In the run of 2026-12-25 the worst I_OUT error was -0.25% (ss, 1.8 V) and the worst S error -3.3% (fs, 1.5 V).

The same test prints the comparison for ``wmf_ref`` as a figure, not a gate: the solver's core current at code 16 against the ``isrc0`` copy of the schematic, swept the same way at every corner. The copy's S includes the bank mirror and its cascode, so only the current is compared. In the run of 2026-12-25 the worst error was -0.39% (ff, 1.8 V).

wmf_ref
-------

``make`` runs ``bin/furrow size cells/wmf_ref/spec.tcl``, which writes ``cells/wmf_ref/design.tcl`` and ``cells/wmf_ref/size_report.txt``, then the netlists and the layout. The grid holds core units of W = 4 and 6 um at L = 8 um, with m = 16, m' = 1 and the pfet unit (W/L 3/20, two in series) fixed, because the arrays of the template are drawn for them. The trim unit is set for 100 nA at tt, 1.5 V and code 16 on a 0.01 um grid, and is R(16)/60 by the template's 45 fixed units. The sizer refuses a trim that leaves more than 64 units in at code 16, the range rule R(16)/64. The rows are the output currents at code 16 over corners and supply (97 to 103 nA), their S (0.03), M2's headroom at 1.2 V (0.05 V), the Pelgrom sigma of the core (0.03) and the supply current (0.7 uA, every pfet unit and the two bias branches).

In the run of 2026-12-25 (6.7 s) the sizer chose core units of W/L 4/8, with a smaller area than 6/8, and a trim unit of 4.68 um. ``tests/size.test`` checks that the sizer writes the committed design file again. On that design ``signoff run signoff/wmf_ref.toml --only drc,lvs,pex,spec`` passed DRC, LVS and extraction of ``wmf_core`` (now 9467 um2) and gave outputs of 100.11 to 100.62 nA at code 16 on the schematic, S up to 0.0071, mismatch sigma/mean of 1.70 to 1.83% and supply current up to 0.564 uA. The sizer's own rows for the core were 99.98 to 100.25 nA and a sigma of 1.1%: its sigma covers the core only, not the bank copies.

Since the rows take the outputs, the sizer was run again on the fits over several widths (``bin/furrow size cells/wmf_ref/spec.tcl`` on 2026-12-26 with taskset -c 0-3, 133.8 s, against 6.7 s on the fits of one width, because each candidate now solves the four outputs at five corners and seven supplies with the series stacks at their middle nodes, then by relaxation). It chose the same core and a trim unit of 4.69 um, 0.01 um longer, and wrote the committed ``cells/wmf_ref/size_report.txt``: outputs of 99.92 to 100.39 nA over the corners and S up to 0.0065 (isnk0 and isnk1 at ff), where the core alone has S up to 0.0016. The outputs' S is the solver's, which misses the dc bench by up to about a third (see ``doc/solver.rst``); its margin to the 0.03 row is 78% or more.

Speed
-----

The solver's Newton steps with the devices' own slopes (``doc/solver.rst``) changed no figure of the sizer. On 2026-12-26 both specs were sized with the solver before and after that change, each run pinned to one core of this 8-core machine, the two specs side by side on cores 1 and 2, and the design files and reports were byte for byte the same:

.. list-table::
   :header-rows: 1

   * - run
     - before
     - after
   * - ``bin/furrow size tests/cases/plain_spec.tcl`` (64 candidates, 60 screened)
     - 230.6 s
     - 0.9 s
   * - ``bin/furrow size cells/wmf_ref/spec.tcl`` (2 candidates with their outputs)
     - 130.7 s
     - 1.4 s
   * - ``tclsh tests/size.test`` (17 tests, core 1 before, core 3 after)
     - 131.2 s
     - 2.3 s
   * - ``tclsh tests/track.test`` (26 tests, core 3, one job at a time)
     - 344.4 s
     - 36.9 s

The times of ``furrow size`` are those it prints, the others wall-clock times from ``/usr/bin/time``. The plain spec now picks m = 8, m' = 2, units of 4/4 and 1/8 and 146.873 um of resistor, before and after alike. ``tests/cases/plain_sized`` holds the pick of 2026-12-25 on the earlier fits and is kept for the tracking proof.

Benchmark
---------

``tclsh tools/size_benchmark.tcl ?--library lean|full? ?SPEC? ?OUTDIR?`` times ``furrow size`` on ``tests/cases/plain_spec.tcl`` and then the same predictions in batched ngspice runs, one after the other, and prints both times and their ratio. This is a benchmark, not a timed test.

- The R search is one launch at the nominal corner and supply with every candidate core in the deck. Five operating points set every resistor to 50, 100, 200, 400 and 800 um in turn (``alterparam`` and ``reset``), and each candidate's length for the target current is taken linear in ln L against ln I between the two lengths around it.
- Then one launch per corner holds every candidate at its length and sweeps the supply from 1.85 down to 1.15 V in 5 mV steps, from which I_OUT at 1.2 to 1.8 V and S by the sizer's 5 mV difference are read.
- Every launch has one thread. Its models are ``furrow::kit::header`` of the corner (the corner's section of the kit's library less its legacy includes) with ``lean``, the default, or the ``.lib`` section of the whole library with ``full``. The output names the one used.
- The cores of the benchmark's decks have their units as one instance with ``m=``, which is exact for an operating point without mismatch. ngspice's setup time grows with the square of the instance count: in exploratory launches of 2026-12-26 with the lean models, 64 cores with repeated units (1,120 instances) took 6.9 s to set up and the same cores with ``m=`` (416 instances) 1.2 s, and one launch of all 320 cores of the R search with repeated units took 5 min 50 s. Every core has the same nodeset near a running core.

In the runs of 2026-12-26 (``taskset -c 3`` for the lean runs, ``taskset -c 1`` for the full one, on this 8-core machine) every candidate bracketed 100 nA and all 320 sweeps ran above half of it. The batched ngspice length of the chosen core was 146.848 um, against the sizer's 146.873 um.

.. list-table::
   :header-rows: 1

   * - run
     - furrow size
     - ngspice (R search, sweeps)
     - ratio
   * - lean
     - 0.9 s
     - 12.5 s (5.1 s, 7.4 s)
     - 13.9
   * - lean, again
     - 0.9 s
     - 11.7 s (4.9 s, 6.8 s)
     - 12.8
   * - full
     - 0.9 s
     - 35.1 s (10.2 s, 24.9 s)
     - 40.3

``furrow size`` runs as a separate process that loads the fits of five corners. Six more runs of it on core 3 took 0.88 to 0.96 s of wall-clock time. Before the Newton steps the same sizing took 230.6 s, about 19 times as long as the lean batched ngspice run.

The fault ``m_equals_m_prime`` sets m to m' in ``cells/wmf_ref/design.tcl`` and rebuilds the netlists with ``furrow netlist`` and the layout, with no sizing step. In a ``signoff run --only faults`` of 2026-12-25 its ``dc`` runs gave a lowest output of 0.016 to 0.36 nA, and the fault was caught.

Not built yet
-------------

- Sizing of the cascodes, series pfet units, bank and start-up of ``wmf_ref``, and other m and m' (the arrays would have to follow).

