Start-up of wmf_core
====================

The self-biased core has a stable zero-current state, so ``wmf_core`` carries a start-up latch that lifts the
diode node ``ng`` and the cascode bias ``vc``, pulls the pfet cascode bias ``pc`` and the P1 gate node ``pg``
down, and lets go once the core runs. The latch is armed by a static condition, never by the slew of the
supply, and it is released by a ratio of two copies of the core's own currents, so the release sits at a fixed
fraction of the running current whatever the supply, corner or temperature.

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
   * - PA
     - pfet_01v8_lvt 1/1, gate ``k``
     - arms ``j`` hard while the sense node ``k`` is low
   * - NS
     - nfet_01v8_lvt 6/8, gate ``ng``
     - copy of M1 (1.5 times its W/L), pulls ``j`` down once the core runs
   * - PK
     - pfet_01v8_lvt 0.42/20, 6 in series, gate ``pg``
     - copy of P1 (1/43 of its W/L), pulls ``k`` up
   * - MA
     - nfet_01v8_lvt 1/8, 2 in series, gate ``ng``, source ``s``
     - copy of the M2 array (1/128 of its W/L) on the same source, pulls ``k`` down
   * - CK
     - nfet_01v8_lvt 1.5/1.5 as a capacitor
     - holds ``k`` low on a supply ramp
   * - NKG, NKV
     - nfet_01v8_lvt 1/0.5, drain at vdd, gate ``j``
     - followers that lift ``ng`` and ``vc`` while ``j`` is high
   * - NKC
     - nfet_01v8_lvt 0.42/1, gate ``j``
     - pulls ``pc`` down while ``j`` is high, so that the pfet cascodes conduct at once
   * - NSD, NSU
     - nfet_01v8_lvt 0.42/4 each, NSD a diode from ``pg``, NSU gated by ``j``
     - the kick on ``pg``, which stops a threshold above vss

The sense node ``k`` compares the current of M2 with that of M1. MA carries 1/128 of the M2 array's current at
the same gate and source voltages, and PK carries 1/43 of P1's, which in a core that moves slowly equals M1's.
MA wins while M2 carries more than 128/43, about three, times M1's current. In a core with m = 16 that holds
below about 60% of the running current in weak inversion, where M2's excess over M1 falls as exp(-V(s)/nUT).
Above it PK takes ``k`` to vdd and PA turns off.

While the core is dead or creeping, ``k`` is low, and PA and PU hold ``j`` high. NKG lifts ``ng``, NKV lifts
``vc``, NKC pulls ``pc`` down and NSU pulls ``pg`` down through NSD. The followers weaken as their sources rise,
so each kick is bounded by its own device. The core current rises. Once M2 carries less than three times M1's
current, ``k`` rises, PA turns off, and NS pulls ``j`` down against PU, which turns every injector off. The core
settles onto its running point from above. After the release only PU's current flows through NS, with ``j`` a
few mV above vss. That is the static price of the arming and counts in the supply current, as it did in the
earlier latch.

A supply dip leaves ``ng`` half charged and the core at a few nA. PK has its gate on ``pg``, which falls with
the supply, so through the dip it conducts from ``k`` into vdd and takes ``k`` down to about the dip's level. On
the return ``k`` is low, PA arms ``j``, and the kick fires. Should ``k`` be left high, PU alone arms ``j``
whenever NS copies less than PU's current, that is below about 4 nA of core current at ss and 1.2 V (PU 6.0
nA), and each short kick then moves MA far enough to take ``k`` down.

No state with the kick on is stable. With ``ng`` lifted and ``pg`` held at NSD's threshold, M2 runs at its own
degenerated current and P1 carries that plus the kick, so M2's current falls below M1's, ``k`` rises and the
latch releases. An earlier trial that pulled ``pg`` to vss with a strong nfet starved M2's drain ``x``, left
``s`` at 0 V and so MA far stronger than PK, and found that state stable at ss and tt (``held_ratio`` of 19 to
88). NSD keeps ``pg`` above ``x``.

Sizing
------

The sizes were set in this order. Every figure of this section comes from runs of the two start-up benches on
the schematic with the project's lean kit header, outside CI, on 2026-12-26, at code 0.

- The ratio of the comparison. 128/43 puts the release near 60% of the running current. MA stays at 1/128 of
  M2 because its current flows into ``s`` as well, about 0.8% of the core current, which the solver does not
  model (``tests/track.test`` holds the outputs within 2%).
- NS against PU. Release needs NS to beat PU at the running current, 51.8 nA at ff, -40 C and 1.8 V against a
  code-0 current of 66 nA at ff with res high. Re-arming needs NS to lose against PU at the 1.5 to 2 nA that a
  dip leaves, 6.0 nA of PU at ss and 1.2 V. 1.5 times M1 meets both with about two times margin, where the
  earlier three times M1 failed the second.
- The injectors on ``ng`` and ``vc``. They were pfets gated by the inverted latch node at first. With 0.42/1
  devices the 10 us ramp took 33 us at ss and 1.2 V, because ``pg`` then falls only with M2's current, which R
  limits to ``V(s)/R``, about 170 nA. 1/0.5 devices were faster, but a return at tt with res high and 1.8 V
  jumped in 1 us steps to a false solution with ``s`` above 10^5 V. With 0.42/0.5 devices every DC sweep of
  the sink's compliance at fs in the ``model`` bench needed gmin stepping at each point (90 s for 21 points
  on the schematic, 2.8 s with the earlier latch). Followers gated by ``j`` itself settle in 3 s, so the
  inverter and its capacitor went with the pfets.
- The kick on ``pg``. NSD and NSU at 0.42/1 brought the ramp at -40 C and 1.2 V from 39 to 44 us down to 30 to
  31 us, and every return at 27 C under 17 us, but the start from the zero state stopped on a time step too
  small at ss and 1.2 V and at tt with res low and 1.8 V. 0.42/4 keeps the gain without that failure.
- The kick on ``pc``. Without NKC the pfet cascodes waited for NPC to pull ``pc`` down through the bias chain,
  and ``pc`` stayed near vdd for the first 15 us of the ramp at ss and 1.2 V.
- PA and CK. A smaller PA (0.42/0.5) with a smaller CK (1/1) let ``k`` follow vdd up on the return ramps, and
  the 0 V dip for 10 us at fs and 1.2 V took 40 us instead of 19 us. PA is 1/1. CK was 2/2 until the sign-off
  run of 16:33 on the extracted block failed ``zero_state`` (0.8428) at sf with res high and 1.2 V: from the
  zero state ``j`` settles near 0.58 V, the kick on ``pg`` is small, and the start waits for MA to discharge
  ``k`` and CK until PA turns on. The extracted wiring adds about 25 fF to ``k``. From the zero state at that
  corner the schematic reached 90% at 140.6 us with CK 2/2, 107.5 us with 1.5/1.5 and 86.9 us with 1/1.
  Other levers were tried there and left: NS at 3/8 (106.8 us) loses the release margin against PU, MA at 2/8
  (98.4 us) moves the outputs by 1%, MA at 1/4 gave a second state at 3.1 uA, and NSU, NSD or NKG sizes did
  not help. CK is 1.5/1.5, the wiring's capacitance standing in for the gate area it lost.
- PU is unchanged. A gate on ``vc`` instead of vss, which would turn PU down once the core runs, kept ``vc``
  near 0.5 V in a dead core at -40 C in an earlier design, and the core stayed parked at ss and sf.

A follower on the sink's diode node ``nd`` would bring ``isnk0`` to 90% as the ramp ends, but only by
overshooting to three times its current while the core is still kicked, so it was left out. The outputs
reach 90% when the core does.

Layout
------

PU is folded into two stacks of 16 in the right column of ``wmf_core``, the first half beside PVC and PB and
the second beside PK, with PA at the head of the row of pfet cascodes below them. On the N side MA is a turned
two-device stack beside NB1 and NPC, followed by NKC, NKG and NKV, each a step above the one before so that
its wires pass over the lower devices' contacts. CK sits in the row of M2C, and NSU, NSD and NS share the top
row (``doc/layout.rst``).

Benches
-------

The ``startup`` bench holds the 10 us ramp and the start from the zero state with the supply up, and the
``startup_long`` bench every other way the part comes up, both at code 0, the slowest start.

.. list-table::
   :header-rows: 1

   * - figure
     - bench, run
   * - ``uic_ratio``
     - ``startup``: 200 us from the zero state with the supply up, ``j`` at 0 and ``k`` at vdd
   * - ``t90_us``
     - ``startup``: last crossing of 90% of the operating current on the 10 us ramp, from its start
   * - ``held_ratio``
     - ``startup_long``: 200 us from a start with the latch set (``j`` at vdd, ``k`` and ``pg`` at 0) and the
       core's other nodes at their running values, over the operating current. Until the sign-off run of 17:04
       on 2026-12-26 this was an operating point from the same guesses, which failed to converge at ss with
       res low and 1.8 V in signoff's compatibility mode
   * - ``half_ratio``, ``half_t90_us``
     - ``startup_long``: start with the supply up from ``ng`` at 0.3 V and ``k`` at 0.3 V, read at 50 us
   * - ``ramp_1m_ratio``, ``ramp_10m_ratio``
     - ``startup_long``: slow ramps, each read 200 us after it ends
   * - ``dip_*_ratio``, ``dip_*_t90_us``
     - ``startup_long``: nine dips in one transient, to 0, 0.2, 0.4 and 0.6 V for 10 and 100 us and to 0.2 V for
       1 ms, each back on a 10 us ramp, timed from the start of the return and read 50 us after it
   * - ``t90_us``
     - ``startup_long``: the slowest of the half-charged start and every return

Figures
-------

From the sign-off run started at 18:33 on 2026-12-26 on commit e6a4abe (report of 18:51, ``signoff run
signoff/wmf_ref.toml``, the extracted block at code 0 and 27 C, one ngspice launch per corner and supply; the
logs lie under ``build/signoff/wmf_ref/spec/startup`` and ``startup_long``), tabulated from those logs by a
short script that was not kept. The figures are for the sign-off loads, which hold each output pin with a
source and put no capacitance on the outputs; capacitance on the outputs (a bias line, a large mirror gate)
lengthens the start. The slowest return names its dip by level and length: ``dip 0v0_100u`` fell to
0 V for 100 us. The half-charged start was never the slowest.

.. list-table::
   :header-rows: 1

   * - corner
     - vdd, V
     - t90 of the 10 us ramp, us
     - zero state at 200 us
     - slowest return
     - its t90, us
     - lowest ratio of startup_long
     - latch set, ratio at 200 us
   * - tt
     - 1.2
     - 25.7
     - 1.000
     - dip 0v0_100u
     - 20.9
     - 0.999
     - 1.0000
   * - tt
     - 1.8
     - 13.4
     - 1.000
     - dip 0v0_100u
     - 12.1
     - 1.000
     - 1.0000
   * - ss
     - 1.2
     - 32.6
     - 0.984
     - dip 0v0_100u
     - 25.4
     - 0.997
     - 1.0000
   * - ss
     - 1.8
     - 14.8
     - 1.000
     - dip 0v0_100u
     - 12.7
     - 1.000
     - 1.0000
   * - ff
     - 1.2
     - 21.1
     - 1.000
     - dip 0v0_100u
     - 18.0
     - 0.997
     - 1.0000
   * - ff
     - 1.8
     - 12.3
     - 1.000
     - dip 0v0_100u
     - 11.3
     - 1.000
     - 1.0000
   * - sf
     - 1.2
     - 27.5
     - 0.998
     - dip 0v6_10u
     - 21.8
     - 0.995
     - 1.0000
   * - sf
     - 1.8
     - 13.5
     - 1.000
     - dip 0v0_100u
     - 11.7
     - 1.000
     - 1.0000
   * - fs
     - 1.2
     - 26.3
     - 1.000
     - dip 0v0_10u
     - 22.8
     - 0.997
     - 1.0000
   * - fs
     - 1.8
     - 13.5
     - 1.000
     - dip 0v0_10u
     - 12.4
     - 1.000
     - 1.0000
   * - tt_res_high
     - 1.2
     - 26.5
     - 1.000
     - dip 0v0_100u
     - 21.4
     - 1.000
     - 1.0000
   * - tt_res_high
     - 1.8
     - 13.5
     - 1.000
     - dip 0v0_100u
     - 12.2
     - 1.000
     - 1.0000
   * - tt_res_low
     - 1.2
     - 24.8
     - 1.000
     - dip 0v0_100u
     - 20.4
     - 0.999
     - 1.0000
   * - tt_res_low
     - 1.8
     - 13.1
     - 1.000
     - dip 0v0_100u
     - 11.9
     - 1.000
     - 1.0000
   * - ss_res_low
     - 1.2
     - 30.9
     - 0.994
     - dip 0v0_100u
     - 24.5
     - 0.997
     - 1.0000
   * - ss_res_low
     - 1.8
     - 14.5
     - 1.000
     - dip 0v0_100u
     - 12.5
     - 1.000
     - 1.0000
   * - ff_res_high
     - 1.2
     - 21.7
     - 1.000
     - dip 0v0_100u
     - 18.4
     - 0.996
     - 1.0000
   * - ff_res_high
     - 1.8
     - 12.4
     - 1.000
     - dip 0v0_100u
     - 11.4
     - 1.000
     - 1.0000
   * - sf_res_high
     - 1.2
     - 28.4
     - 0.995
     - dip 0v6_10u
     - 22.0
     - 0.993
     - 1.0000
   * - sf_res_high
     - 1.8
     - 13.7
     - 1.000
     - dip 0v0_100u
     - 11.8
     - 1.000
     - 1.0000
   * - fs_res_low
     - 1.2
     - 25.3
     - 1.000
     - dip 0v0_10u
     - 22.8
     - 0.995
     - 1.0000
   * - fs_res_low
     - 1.8
     - 13.3
     - 1.000
     - dip 0v0_10u
     - 12.3
     - 1.000
     - 1.0000

Every corner meets the rows: the 10 us ramp reaches 90% in at most 32.6 us (ss, 1.2 V) against the
specification's 50 us, every return in at most 25.4 us (ss, 1.2 V, 0 V for 100 us), and the start from the
zero state stands at 0.984 or more of the operating current 200 us in. Our target of 20 us is met at 1.8 V
everywhere and missed at 1.2 V on the ramp (21.1 to 32.6 us) and on the slowest returns of every corner but
ff and ff with res high (``furrow:target:startup_time`` in ``signoff/pending``).

In the same run the supply current at 1.8 V with every output loaded is 0.608 uA at most (fs with res low)
against the specification's 0.8 uA. Our target of 0.6 uA is missed by 1.4%, through PU
(``furrow:target:supply_current``).

At -40 and 125 C the same benches ran at the crossings of ``doc/crossings.rst`` (``make crossings`` started
at 18:33 on 2026-12-26 on commit e6a4abe). At 1.2 V the 10 us ramp took 49.1 us at ss and -40 C, 40.4 us at
sf and -40 C and 52.6 us at ss, -40 C and res high, which misses the specification's 50 us, against 16.4 us at
ff and 125 C and 19.2 us at fs and 125 C. The slowest return at -40 C and 1.2 V took 41.2 us. From the zero
state with the supply up the core has not started 200 us in at -40 C and 1.2 V (ss, sf, ss with res high);
it reached 90% at 249 us at ss in a longer run. These are listed in ``signoff/pending``
(``furrow:crossing:zero_state_cold``, ``furrow:crossing:startup_time_cold``; DR20).

At code 31, the largest current, ``make startup-code31`` ran the ``startup_long`` bench once on the extracted
block at every corner (started at 18:55 on 2026-12-26 on commit e6a4abe, outside CI, 5 min 42 s). Every row of
the bench held: the slowest start or return took 22.7 us (ss, 1.2 V), the lowest ratio was 0.996 (fs, 1.2 V)
and the latch-set run ended within 0.99999 to 1.00000 of the operating current.
