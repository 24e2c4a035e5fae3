Crossings of the ranges of wmf_ref
==================================

The binding corners of ``signoff/wmf_ref.toml`` are the five process corners and six resistor corners at
27 C. ``make crossings`` runs the ``dc``, ``startup`` and ``startup_long`` benches once on the extracted block
at ten crossings of the specification's ranges, outside CI: slow and cold, fast and hot, and passives against
transistors. Their corners are in ``signoff/crossings.toml``, which includes ``signoff/wmf_ref.toml`` and adds
them, so that no binding row moves. Each crossing has its own run folder under ``build/crossings/`` and runs
at both supplies, the ``dc`` bench at the code that the calibration picks at that crossing, the start-up
benches at code 0. The drift table comes from the ``tempco`` bench at the binding corners, which trims at
27 C and holds that code from -40 to 125 C.

Run
---

``make crossings`` started at 18:33 on 2026-12-26 on commit e6a4abe, on this 8-core machine beside a sign-off
run. The tables are the output of ``tclsh tools/crossings.tcl`` for that run (``build/crossings/table.rst``),
copied in unchanged. ``rows missed`` lists every row of the configuration that a crossing missed, from the
run's ``spec/table.md``.

.. list-table:: Crossings
   :header-rows: 1

   * - crossing
     - code
     - I_OUT min, max (nA)
     - S_max
     - I_VDD (uA)
     - t90 (us), 1.2 / 1.8 V
     - zero ratio, 1.2 / 1.8 V
     - held ratio, 1.2 / 1.8 V
     - slowest return (us), 1.2 / 1.8 V
     - long zero ratio, 1.2 / 1.8 V
     - rows missed
   * - ss_cold
     - 24
     - 100.29, 100.79
     - 0.0874
     - 0.5925
     - 49.09 / 15.83
     - 2.089e-05 / 1
     - 1 / 1
     - 38.1 (dip_0v0_100u) / 13.1 (dip_0v0_100u)
     - 0.9931 / 1
     - isnk0 after 200 us from the zero state, on the supply ramp and with the supply already up, over the operating current (2.0893e-05 at ss_cold vdd=1.2, at least 0.9)
   * - sf_cold
     - 24
     - 100.01, 100.56
     - 0.0917
     - 0.5915
     - 40.43 / 14.64
     - -6.086e-05 / 1
     - 1 / 1
     - 32.1 (dip_0v6_10u) / 12.1 (dip_0v0_100u)
     - 0.9889 / 1
     - isnk0 after 200 us from the zero state, on the supply ramp and with the supply already up, over the operating current (-6.0862e-05 at sf_cold vdd=1.2, at least 0.9)
   * - ff_hot
     - 3
     - 100.86, 101.26
     - 0.0084
     - 0.6473
     - 16.43 / 11.41
     - 1 / 1
     - 1 / 1
     - 15.6 (dip_0v0_100u) / 11.0 (dip_0v0_100u)
     - 1 / 1
     - none
   * - fs_hot
     - 2
     - 101.13, 101.34
     - 0.0050
     - 0.7019
     - 19.19 / 12.43
     - 1 / 1
     - 1 / 1
     - 18.4 (dip_0v0_100u) / 12.1 (dip_0v0_100u)
     - 1 / 1
     - none
   * - ss_cold_res_high
     - 31
     - 100.78, 101.32
     - 0.0895
     - 0.5954
     - 52.63 / 16.12
     - 6.696e-05 / 1
     - 1 / 1
     - 41.2 (dip_0v0_100u) / 13.2 (dip_0v0_100u)
     - 0.9909 / 1
     - isnk0 at 90% of the operating current, from the start of a 10 us VDD ramp (52.627 us at ss_cold_res_high vdd=1.2, at most 50); isnk0 after 200 us from the zero state, on the supply ramp and with the supply already up, over the operating current (6.6962e-05 at ss_cold_res_high vdd=1.2, at least 0.9)
   * - ff_hot_res_low
     - 0
     - 114.82, 115.21
     - 0.0072
     - 0.7263
     - 16.09 / 11.27
     - 1 / 1
     - 1 / 1
     - 15.3 (dip_0v0_100u) / 10.8 (dip_0v0_100u)
     - 0.9998 / 1
     - trimmed output current, highest of the four outputs from 1.2 to 1.8 V (115.21 nA at ff_hot_res_low, at most 104)
   * - ss_res_high
     - 24
     - 99.75, 99.96
     - 0.0058
     - 0.5845
     - 34.01 / 15.01
     - 0.9446 / 1
     - 1 / 1
     - 26.2 (dip_0v0_100u) / 12.8 (dip_0v0_100u)
     - 0.9966 / 1
     - none
   * - ff_res_low
     - 6
     - 99.95, 100.20
     - 0.0063
     - 0.6068
     - 20.37 / 12.11
     - 1 / 1
     - 1 / 1
     - 17.7 (dip_0v0_100u) / 11.2 (dip_0v0_100u)
     - 0.9987 / 1
     - none
   * - tt_hot_res_low
     - 0
     - 115.37, 115.64
     - 0.0051
     - 0.6880
     - 18.51 / 12.14
     - 1 / 1
     - 1 / 1
     - 17.0 (dip_0v0_100u) / 11.4 (dip_0v0_100u)
     - 1 / 0.9994
     - trimmed output current, highest of the four outputs from 1.2 to 1.8 V (115.64 nA at tt_hot_res_low, at most 104)
   * - ss_hot
     - 2
     - 100.38, 100.57
     - 0.0043
     - 0.5880
     - 22.53 / 13.49
     - 1 / 1
     - 1 / 1
     - 19.8 (dip_0v0_100u) / 12.3 (dip_0v0_100u)
     - 0.9982 / 1
     - none

.. list-table:: Drift of isnk0 at the code trimmed at 27 C, 1.5 V
   :header-rows: 1

   * - corner
     - -40 C (nA)
     - 125 C (nA)
     - box tempco (ppm/C)
   * - ff
     - 85.92
     - 124.47
     - 2364
   * - ff_res_high
     - 86.26
     - 124.90
     - 2361
   * - fs
     - 86.11
     - 126.13
     - 2447
   * - fs_res_low
     - 86.86
     - 127.17
     - 2444
   * - sf
     - 85.86
     - 123.73
     - 2324
   * - sf_res_high
     - 86.19
     - 124.16
     - 2321
   * - ss
     - 86.06
     - 125.35
     - 2404
   * - ss_res_low
     - 86.81
     - 126.39
     - 2401
   * - tt
     - 85.98
     - 124.96
     - 2387
   * - tt_res_high
     - 86.31
     - 125.39
     - 2385
   * - tt_res_low
     - 86.73
     - 126.00
     - 2385

What broke
----------

- **Zero state at -40 C and 1.2 V** (ss_cold, sf_cold, ss_cold_res_high). The start from the zero state with
  the supply up (``j`` at 0, ``k`` at vdd) has not started 200 us in, where ``zero_state`` reads it. In a 20 ms
  run of the bench's deck at ss, -40 C and 1.2 V, outside the bench, isnk0 reached 90% at 249 us. PU charges
  ``j`` only slowly at -40 C (``j`` was still at 0.05 V 21 us in), NKG then lifts ``ng`` to about 0.37 V
  against 0.48 V running, and the core creeps for about 150 us until NS releases ``j`` and the loop takes
  over. The ramp and every dip return do start at these crossings (t90 up to 52.6 us and 41.2 us), so a
  part that powers up or browns out is not left dead; only a core stopped with the supply up waits. Not
  mended; listed in ``signoff/pending`` as ``furrow:crossing:zero_state_cold`` (DR20 in
  ``doc/design_review.rst``).
- **Ramp at ss, -40 C, res high, 1.2 V**: t90 52.6 us against 50 us. At ss and -40 C with nominal resistors
  it is 49.1 us. Listed as ``furrow:crossing:startup_time_cold``.
- **Trimmed current at 125 C with res low** (ff_hot_res_low 115.2 nA, tt_hot_res_low 115.6 nA). The
  calibration at 125 C asks for a code below 0: the block's current rises by about 21% from 27 to 125 C at a
  fixed code (drift table) and res low adds about 20%, more than code 0 takes away (0.775 of code 16). A part
  is trimmed once at 27 C, where these corners need codes 5 and 6; its drift is that of the table below.
  Listed as ``furrow:crossing:trim_hot_res_low``.
- **False operating points in the start-up benches** at ss, -40 C and 1.8 V (DR19). The first run of this
  study, started at 17:49 on commit ea05d46, read every ratio of ``startup_long`` at ss_cold as 0.43 and the
  ``startup`` ramp at ss_cold_res_high as 0.39 with no t90, against an operating current that an ``op`` had
  put at 153 and 145 nA. Both benches now read the operating current 300 us after a start from the operating
  point, and the run above gives true figures there.

The dc bench gave settled figures at every crossing: none of its logs holds the bench's "not settled" line of
DR18, so every sweep passed its checks at the first setting. The cascode M2C is closest at -40 C: S reaches
0.092 at sf and 0.087 to 0.090 at ss, against the row's 0.1, ten to fifteen times its figure at 27 C. The
zero-state start at ss with res high and 27 C stands at 0.945, met with the least margin of the crossings that
pass it.

Drift
-----

A part trimmed at 27 C carries about 86 nA at -40 C and 124 to 127 nA at 125 C at every binding corner
(drift table, isnk0 at 1.5 V), a box tempco of 2321 to 2447 ppm/C against the stretch row's 100 ppm/C
(``furrow:stretch:tempco``). On a straight line through the three temperatures it leaves 96 to 104 nA below
about 8 C and above about 43 C. The loop has no temperature compensation.

Not run: the ``mc``, ``trim``, ``dc_diode``, ``trimmed`` and ``model`` benches at the crossings, and supplies
between 1.2 and 1.8 V in the start-up benches.
