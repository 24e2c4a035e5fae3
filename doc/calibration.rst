Calibration of the trim
=======================

``furrow calibrate`` picks the trim code of ``wmf_ref`` from one simulated current per corner. The same
routine runs inside the sign-off benches, so that the rows on the output current are held on a trimmed part.

Trim law
--------

The current at code c is predicted from the current at code 16 as

    I(c) = I(16) (R(16) / R(c)) ^ g

R(c) is the resistance of the trim chain at code c: the 45 fixed units, the units of every segment whose bit
is clear, and the on-resistance of the nfet_01v8 switch across every segment whose bit is set. The unit
resistance comes from the res_xhigh_po fit at the unit's width and length, and the on-resistance from the
switch fit at V_GS = 1.5 V and V_SB = 0, scaled from the fitted switch width to the design's, both from the
fits of the corner's process. A closed switch adds 113 Ohm at tt against 14.76 kOhm for one unit.

In deep weak inversion g would be 1, because the loop voltage does not depend on R (eq. (13) of "Low Current
References with Supply Insensitive Biasing"). ``wmf_ref`` runs M2 in moderate inversion with its bulk at vss,
so the loop voltage moves with R. g is taken from the solver at the design point (tt, 1.5 V) as
-ln(I(17) / I(15)) / ln(R(17) / R(15)), and came out at 1.0884 for the committed design. The same g serves
every corner.

Routine
-------

For each corner one ngspice launch does the following, in the order given:

1. Simulate the block at code 16 and 1.5 V and take the mean of its four outputs as I(16).
2. Predict I(c) for all 32 codes and pick the code whose prediction is nearest the target (100 nA).
3. Find the code the target needs on a line through codes 0 and 31. A corner whose target needs a code
   below -0.5 or above 31.5 fails and names that code. It is never clamped.
4. Simulate the picked code and the codes either side of it, and report the largest error of the law
   over them.
5. Leave the circuit at the picked code, with vdd back at the corner's supply, for the bench that follows.

The trim pins of the benches follow vdd through the sources ``Etrim4`` to ``Etrim0``, and the routine sets
the code through their gains, so no step reloads the circuit.

Sign-off
--------

The benches ``dc``, ``tempco``, ``dc_diode`` and ``mc`` are ``command`` benches that run
``bin/furrow calibrate cells/wmf_ref/design.tcl --signoff BENCH``. It takes the netlist, models and run
folder from signoff's environment, runs the routine and then the bench's own control lines in the same
launch, and prints ``trim_code`` and the routine's figures among the bench's. Each bench picks its code on
its own circuit, so ``dc_diode`` picks with its diode loads on the outputs. ``mc`` picks with the kit's
mismatch switched off (``--mismatch off``) and runs every sample at that code, so that the mismatch rows
measure the untrimmed spread that the trim range has to cover. The sample's mismatch comes back unchanged
after the routine. For the first sample at tt the outputs at code 16 were the same to 7 digits with and
without the routine before them. ``startup`` stays at code 0, the slowest start, and ``trim`` runs every
code.

``signoff/wmf_ref.toml`` adds six resistor corners to the five binding ones, with the kit's resistors and
capacitors both high or both low: tt at both, ss low, ff high, sf high and fs low. Every row is held there.

Figures
-------

Made by ``bin/furrow calibrate cells/wmf_ref/design.tcl --corner
tt,ss,ff,sf,fs,tt_res_high,tt_res_low,ss_res_low,ff_res_high,sf_res_high,fs_res_low`` on 2026-12-25, on the
committed schematic netlists. The law error is the largest over the picked code and its neighbours.

.. list-table::
   :header-rows: 1

   * - corner
     - I(16), nA
     - code
     - predicted, nA
     - simulated, nA
     - law error, %
   * - tt
     - 100.383
     - 16
     - 100.383
     - 100.383
     - 0.004
   * - ss
     - 100.446
     - 16
     - 100.446
     - 100.446
     - 0.003
   * - ff
     - 100.344
     - 16
     - 100.344
     - 100.344
     - 0.005
   * - sf
     - 100.264
     - 16
     - 100.264
     - 100.264
     - 0.004
   * - fs
     - 100.513
     - 16
     - 100.513
     - 100.513
     - 0.005
   * - tt_res_high
     - 86.291
     - 24
     - 100.815
     - 100.764
     - 0.051
   * - tt_res_low
     - 119.773
     - 5
     - 99.712
     - 99.698
     - 0.017
   * - ss_res_low
     - 119.862
     - 5
     - 99.786
     - 99.759
     - 0.029
   * - ff_res_high
     - 86.267
     - 24
     - 100.790
     - 100.727
     - 0.065
   * - sf_res_high
     - 86.187
     - 24
     - 100.695
     - 100.645
     - 0.050
   * - fs_res_low
     - 119.925
     - 5
     - 99.839
     - 99.827
     - 0.015

At nominal resistors every corner stays at code 16, since the untrimmed current spreads by 0.25% only. The
resistor corners move it by -14% and +20%, and codes 24 and 5 bring it back within 0.9%. Codes 5 and 24 leave
five and seven codes of room for mismatch at the ends of the range.

Trimmed parts
-------------

The ``trimmed`` bench runs the routine on each of 40 fixed-seed Monte Carlo samples at tt, as a tester trims a
part: it reads isrc0 alone at 1.5 V, picks the code, and then sweeps all four outputs from 1.2 to 1.8 V at
that code (rows ``trimmed_low`` and ``trimmed_high``). The figures below come from the sample logs of the
sign-off run started at 17:49 on 2026-12-26 on commit ea05d46
(``build/signoff/wmf_ref/spec/trimmed/tt_sample_*/command.log``), gathered by a short script that was not
kept.

- Untrimmed spread: isrc0 at code 16 and 1.5 V ran from 95.70 to 102.80 nA, mean 99.51 nA, 1-sigma 1.59 nA
  (1.60%).
- Codes: the routine picked 14 to 18, for continuous codes of 14.47 to 18.40 that the law asked for, so the
  mismatch at tt takes two codes either side of 16, of the 16 below and 15 above that the range has.
- Quantisation: the picked code lies between -0.48 and +0.49 of the continuous one, half a step of about
  1.4% either way.
- Trim error on the read output: isrc0 at the picked code and 1.5 V ran from 99.05 to 101.00 nA (mean 100.12,
  1-sigma 0.59 nA). The law's prediction missed the simulation by 0.30 nA at most, and by 0.43% at most over
  the picked code and its neighbours.
- All four outputs over 1.2 to 1.8 V: the lowest of any part was 96.22 nA (sample 17) and the highest 103.09
  nA (sample 23), inside 96 to 104 nA with 0.22 and 0.91 nA to spare. The spread of one part's four outputs
  over the supply range was 1.77 nA at the median and 3.06 nA at most. The outputs that the tester does not
  read carry the mismatch of their own bank against isrc0's, which the trim does not remove; with the supply
  dependence this puts a part's outputs up to 3.06 nA, about 3%, apart.

Limits
------

- The fits are at nominal resistors, and a resistor corner scales every unit alike, so R(c) / R(16) is taken
  from the nominal fit there as well. Only the share of the switches' on-resistance moves, by about 0.1%
  of a unit.
- Every switch is taken at V_SB = 0, though the upper switches sit a few mV above vss.
- g is the design point's. The law error at the resistor corners, where the code is furthest from 16, stayed
  below 0.07%.
