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

Since the rows take the outputs, the sizer was run again on the fits over several widths (``bin/furrow size cells/wmf_ref/spec.tcl`` on 2026-12-26 with taskset -c 0-3, 133.8 s, against 6.7 s on the fits of one width, because each candidate now solves the four outputs at five corners and seven supplies with the series stacks at their middle nodes). It chose the same core and a trim unit of 4.69 um, 0.01 um longer, and wrote the committed ``cells/wmf_ref/size_report.txt``: outputs of 99.92 to 100.39 nA over the corners and S up to 0.0065 (isnk0 and isnk1 at ff), where the core alone has S up to 0.0016. The outputs' S is the solver's, which misses the dc bench by up to about a third (see ``doc/solver.rst``); its margin to the 0.03 row is 78% or more.

Benchmark
---------

``tclsh tools/size_benchmark.tcl`` times a whole sizing run of ``tests/cases/plain_spec.tcl`` and then ngspice DC sweeps of the chosen design, one launch per corner, one after the other. ngspice would need at least one sweep for each of the 64 candidates at the nominal corner and one for each corner of the chosen design. In the run of 2026-12-25 the sizing took 49.4 s, a sweep 3.02 s, so ngspice would need at least 208 s, 4.2 times as long. This is a benchmark, not a timed test.

The fault ``m_equals_m_prime`` sets m to m' in ``cells/wmf_ref/design.tcl`` and rebuilds the netlists with ``furrow netlist`` and the layout, with no sizing step. In a ``signoff run --only faults`` of 2026-12-25 its ``dc`` runs gave a lowest output of 0.016 to 0.36 nA, and the fault was caught.

Not built yet
-------------

- Sizing of the cascodes, series pfet units, bank and start-up of ``wmf_ref``, and other m and m' (the arrays would have to follow).

