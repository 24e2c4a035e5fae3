Start-up of wmf_core
====================

The self-biased core has a stable zero-current state, so ``wmf_core`` carries a start-up latch that pulls the
P1 gate node ``pg`` down until the core runs. The latch is armed by a static condition, never by the slew of
the supply, because a part on a soft-started supply or one whose core stopped with the supply up must still
start.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - size
     - function
   * - PU
     - pfet_01v8_lvt 0.42/20, 32 in series, gate at vss
     - static arming of the latch node ``j``, 5.0 to 11.9 nA at 1.2 V and 24.6 to 51.8 nA at 1.8 V
   * - NS
     - nfet_01v8_lvt 12/8, gate ``ng``
     - sense copy of M1 (three times its W/L), pulls ``j`` down once the core runs
   * - PJ
     - pfet_01v8_lvt 0.42/20, 2 in series, gate ``jb``
     - latch feedback, holds ``j`` high while the core comes up
   * - PINV, NINV
     - pfet_01v8_lvt 0.42/8, nfet_01v8_lvt 0.42/1
     - inverter from ``j`` to ``jb``
   * - CJB
     - nfet_01v8_lvt 20/5 as a capacitor
     - holds ``jb`` low on a fast supply ramp, so that PJ wins the race against PINV
   * - NSU
     - nfet_01v8 1/0.5, gate ``j``
     - the kick, pulls ``pg`` down while ``j`` is high

While the core is dead, NS carries no more than its off current and PU takes ``j`` high. The inverter then sets
``jb`` low, PJ joins PU, and NSU pulls ``pg`` down with its full gate drive. The core current rises, NS copies
it, and once NS sinks more than PU and PJ together the latch flips back. After release only PU's current flows
through NS, with ``j`` a few mV above vss and NSU off. That current is the static price of the arming and counts
in the supply current.

The sizes were set in this order:

- PU against NS's off current. The PU figures above and NS's off current at ``ng`` = 0 and 0.6 V on its drain
  (at most 0.24 nA, sf and 125 C) come from a DC run of the two devices alone at every corner and at -40, 27
  and 125 C, made once on 2026-12-25 outside CI. PU is at least 21 times NS's off current there.
- NS against PU and PJ. With NS at 32 times M1 (the earlier 8/0.5), a dead core whose leakage lifts ``ng`` to
  0.1 V at 125 C already pulls ``j`` down, and the 10 us ramp at ff, 125 C and 1.2 V took 73.5 us to 90%.
  A smaller NS keeps that leakage copy below PU, but it must still beat PU and PJ once the core runs. With NS
  at one to 1.5 times M1, an operating point started with the latch set (``held_ratio`` below) found a
  second state with ``j`` near 0.5 V and the outputs at 1.3 to 7 times their current, at -40 C or 27 C on
  several corners. Two, 2.5 and three times M1 found none at any corner, supply and temperature. Three times
  is used.
- CJB against the race on the 10 us ramp. PU loads ``j`` with part of its 2.2 pF of channel capacitance, so
  with the earlier 5/5 CJB, PINV pulled ``jb`` up before ``j`` crossed the inverter threshold at 125 C. 20/5
  restores the race at every corner and temperature that was run.
- PJ stays at two devices in series. A third device weakens the latch and would give the release more margin,
  but its two floating inner nodes made the ``dc`` bench's Newton steps fail between 1.25 and 1.30 V in the
  compatibility mode that signoff runs ngspice in, where one sweep point landed on a false solution with
  ``pg`` at -0.65 V.
- A gate of PU on ``vc`` instead of vss would turn PU down once the core runs, but PU's gate capacitance on
  ``vc`` kept ``vc`` near 0.5 V in a dead core at -40 C, and the core stayed parked at ss and sf.

Layout
------

PU is far longer than the other long devices, so it sits in a band of its own across the top of ``wmf_core``,
in a ring of n-taps that shares the mirror's top taps. Its gates are joined by one metal2 lane, which a vss trunk
ties down to the source of NS. In a stack of more than two turned devices, neighbours joined on the rail side
face each other with their gate strips, so that join runs on a metal1 bar 0.16 um beyond the outlines, and the
stack keeps 0.5 um to its rail taps. NS and CJB form a third row of the n-side ring.

Bench
-----

The ``startup`` bench runs every way the part can come up, at code 0 (the slowest start), in one ngspice
launch per corner and supply:

.. list-table::
   :header-rows: 1

   * - figure
     - run
   * - ``i_op_na``
     - operating point from the running-state nodesets
   * - ``held_ratio``
     - operating point started with ``j`` at vdd and ``jb`` at 0, over ``i_op_na``
   * - ``uic_ratio``
     - 200 us from the zero state with the supply up and the latch released (``j`` at 0, ``jb`` at vdd)
   * - ``ramp_10u_ratio``, ``ramp_1m_ratio``, ``ramp_10m_ratio``
     - supply ramps from 0, each followed by 200 us
   * - ``t90_us``
     - on the 10 us ramp, last crossing of 90% of the operating current, from the start of the ramp
   * - ``brownout_ratio``
     - up on the 10 us ramp, 200 us later a dip to 0.2 V for 100 us, then 200 us
   * - ``zero_ratio_min``
     - lowest of the five transient ratios

Each ratio is isnk0 at the end of its run over the operating current. The row ``zero_state`` holds
``zero_ratio_min``, and the own row ``startup_release`` holds ``held_ratio`` to 0.99 to 1.01, so that a second
stable state with the start-up on fails sign-off. The largest time steps (0.2 us, 1 us on the 1 ms ramp and
2 us on the 10 ms ramp) and a voltage tolerance of 100 uV keep one launch near 40 s on the schematic. A step
of 1 us in the brown-out run once let the run at tt and 1.8 V jump to a false state with ``ng`` at 2.9 V and
read 0.006, so the steps were not made coarser. With the default tolerance of 1 uV the slow ramps of the
extracted core crawl in steps of tens of ns near 0 V, and one launch at fs and 1.2 V had not ended after 12
minutes.

Runs
----

The bench was run once outside CI on 2026-12-25, on the netlists of this commit (schematic, code 0), with
``.lib sky130.lib.spice CORNER`` from the kit's combined models, ``.temp`` set per row, and ``set
ngbehavior=hsa`` in ``.spiceinit`` as signoff runs ngspice. Every transient ratio was between 0.9993 (brown-out at sf, 125 C, 1.2 V) and 1.001, and
``held_ratio`` between 0.9999 and 1.001.

.. list-table:: t90 on the 10 us ramp, us
   :header-rows: 1

   * - corner, temperature
     - 1.2 V
     - 1.8 V
   * - tt, 27 C
     - 10.67
     - 7.76
   * - ss, 27 C
     - 11.45
     - 8.15
   * - ff, 27 C
     - 10.15
     - 7.42
   * - sf, 27 C
     - 11.33
     - 8.10
   * - fs, 27 C
     - 10.62
     - 7.72
   * - ss, -40 C
     - 12.22
     - 8.34
   * - ff, 125 C
     - 9.67
     - 7.21
   * - sf, -40 C
     - 12.16
     - 8.32
   * - sf, 125 C
     - 10.63
     - 7.81
   * - fs, -40 C
     - 11.06
     - 7.84
   * - fs, 125 C
     - 10.23
     - 7.58

The sizer does not count PU's current in its supply estimate, so its report reads about 45 nA low at ff and
1.8 V against the ``dc`` bench.
