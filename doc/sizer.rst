Sizer, netlist writer and tracking proof
========================================

``furrow size SPEC`` sizes a plain WMF core (Fig. 4 of "Low Current References with Supply Insensitive Biasing", no cascodes, M2's bulk at vss) from a spec file, and ``furrow netlist DESIGN`` writes its netlist. Both serve only plain cores so far. ``wmf_ref``, with its cascodes, trim, bank and start-up, is still sized in ``cells/wmf_ref/design.tcl`` by hand, and its netlists come from ``cells/wmf_ref/schematic.tcl``.

Sizing
------

The spec names the cell, the target current, the corners, the nominal corner and supply, the supply range, the design targets and a grid of m, m', unit widths and lengths. For every grid point with m > m' the sizer:

- sets the resistor's length so that I_OUT is the target at the nominal corner and supply (I_OUT goes as 1/R, so each step scales the length by I_OUT / target, at most 25 steps),
- screens it at the nominal point with the Pelgrom estimate of sigma(I_OUT) / I_OUT from the fitted A_VT,
- and ranks the survivors by area (twice the gate area of every device plus 2 um times the resistor's length).

The survivors, smallest first, are solved at every corner over the supply range. The first that meets every target is written to ``OUT/design.tcl``, with ``OUT/size_report.txt`` giving each row and its margin at each corner.

.. list-table:: Rows
   :header-rows: 1

   * - row
     - figure
   * - i_low, i_high
     - least and greatest I_OUT over the supply range
   * - s_max
     - greatest S of eq. (18)
   * - headroom
     - M2's V_DS at the lowest supply less 2 U_T sqrt(i_c + 1/4) + 3 U_T
   * - supply_current
     - greatest I_OUT + I_REF
   * - sigma
     - offset of M1 against the M2 array and of the pfet mirror, turned into dI / I = dV / (I_OUT R), nominal corner only

The netlist writer puts every multi-unit device down as repeated unit instances, never with ``m=``. ``tests/netlist.test`` runs 200 mismatch draws of a 4-unit diode in both forms. In the run of 2026-12-25 the ``m=`` form had a sigma of 2.35 mV and the four instances 1.29 mV, a ratio of 1.83, where 2 is expected.

Tracking proof
--------------

``tests/cases/plain_spec.tcl`` was sized by ``bin/furrow size tests/cases/plain_spec.tcl --out tests/cases/plain_sized`` on 2026-12-25 in 51.2 s, screening 60 of 64 grid points. It chose m = 8, m' = 1, nfet_01v8_lvt units of W/L 2/4, pfet_01v8_lvt units of 1/8 and a res_xhigh_po of 0.69 by 227.9 um (719 kOhm at tt). ``tests/track.test`` sweeps that netlist in ngspice at all five corners from 1.85 down to 1.15 V in 5 mV steps, takes S by the same 5 mV central difference as the solver, and compares I_OUT and S at every 0.1 V from 1.2 to 1.8 V with the solver. The comparison fails past 10% either way. In the run of 2026-12-25 the worst I_OUT error was -0.25% (ss, 1.8 V) and the worst S error -3.3% (fs, 1.5 V).

Benchmark
---------

``tclsh tools/size_benchmark.tcl`` times a whole sizing run of ``tests/cases/plain_spec.tcl`` and then ngspice DC sweeps of the chosen design, one launch per corner, one after the other. ngspice would need at least one sweep for each of the 64 candidates at the nominal corner and one for each corner of the chosen design. In the run of 2026-12-25 the sizing took 49.4 s, a sweep 3.02 s, so ngspice would need at least 208 s, 4.2 times as long. This is a benchmark, not a timed test.

The fault ``m_equals_m_prime`` sets m to m' in ``cells/wmf_ref/design.tcl`` and rebuilds the netlist with ``furrow netlist`` (which hands ``wmf_ref`` to its generator) and the layout, with no sizing step. In a ``signoff run --only faults`` of 2026-12-25 its ``dc`` runs gave a lowest output of 0.016 to 0.36 nA, and the fault was caught.

Not built yet
-------------

- Sizing of ``wmf_ref`` (cascodes, series pfet units, trim, bank, start-up) and ``make`` as the sizing job.
- A netlist writer for full references inside the tool (``furrow netlist`` runs ``cells/wmf_ref/schematic.tcl`` for them), and the layout drawn from a design file that the tool wrote.
- The same tracking comparison printed for ``wmf_ref``. The solver gives 100.61 nA at tt, 1.5 V and code 16 for the hand-sized design (``doc/solver.rst``).
