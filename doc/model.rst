Verilog-A model of wmf_ref
==========================

``models/wmf_ref.va`` is a behavioural view of ``wmf_ref`` for system simulation. It gives the current of each
output against supply, temperature, trim code and corner, the compliance of each output, the supply current,
the start-up delay and the dead state at low supply, and runs a few hundred times faster than the extracted
block. OpenVAF compiles it to OSDI for ngspice. Its parameters are never typed in: ``tools/characterise.tcl``
runs the extracted block at every corner of ``signoff/wmf_ref.toml`` and writes one model card per corner to
``models/wmf_ref_params.spice``. The ``model`` bench holds the model to the block on the same deck at every
corner.

Use
---

``make model`` compiles the model to ``build/models/wmf_ref.osdi``. A deck loads it and the cards, and places
the model with the card of its corner:

::

    .include models/wmf_ref_params.spice
    N1 vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1 wmf_ref_tt
    .control
    pre_osdi build/models/wmf_ref.osdi
    ...

The ports are those of the block, in the netlist's order. The process corner is chosen by the card
(``wmf_ref_tt``, ``wmf_ref_ss_res_low`` and so on), and temperature by the simulator's.

.. list-table::
   :header-rows: 1

   * - port
     - model
   * - vdd, vss
     - supply; the supply current flows from vdd to vss and through the isrc outputs
   * - trim4 to trim0
     - each reads high above half of V(vdd, vss); no current flows into them
   * - isrc0, isrc1
     - current from vdd into the pin
   * - isnk0, isnk1
     - current from the pin into vss

Equations
---------

Each output is an intrinsic current times its compliance, the start-up state ``x`` and its mismatch:

::

    I_src = i_src L(c) (1 + s1_src dV + s2_src dV^2) T(t) K_src(h) x (1 + sigma dev_src0)
    dV    = V(vdd, vss) - v_ref
    L(c)  = ((r_fixed + 15 + r_on) / R(c)) ^ g_trim
    R(c)  = r_fixed + sum over bits i of (1 - b_i) 2^i + b_i r_on
    T(t)  = (t / t_ref) ^ xt exp(tc2 (t - t_ref)^2)              (t in kelvin)
    K(h)  = (1 + go h) (1 - exp(-(h / v) ^ n)),  0 for h <= 0

The sink outputs use the ``_snk`` parameters. ``h`` is V(vdd, isrc) for a source output and V(isnk, vss) for a
sink output. L(c) is the trim law of ``doc/calibration.rst``, with g from the solver at the design point and
R(c) in trim units from the corner's fits at 1.5 V, as ``furrow calibrate`` takes them. ``b_i`` is the reading
of trim pin i (below). The supply current is the two source outputs plus an internal part:

::

    I_vdd = I_src0 + I_src1 + x (k_q (i_src' + i_snk') / 2 + T(t) (i_q + q1 dV + q2 dV^2))

where ``i_src'`` and ``i_snk'`` are the intrinsic currents, before compliance and mismatch. The start-up state
follows a start factor S with a time constant that falls with the supply, so an operating point is either
running or dead, and a supply ramp gives a delay:

::

    tau exp(-tau_slope (V(vdd, vss) - v_ref)) dx/dt = S(V(vdd, vss)) - x
    S = 0 below v_start, 1 above v_start + v_span, and the smoothstep 3u^2 - 2u^3 between

Parameters
----------

The values are those of the tt card in the committed ``models/wmf_ref_params.spice`` (its first line names the
run). A card that leaves a parameter out stops the simulation, because every characterised parameter
defaults outside its range.

.. list-table::
   :header-rows: 1

   * - parameter
     - unit
     - meaning
     - tt
   * - i_src, i_snk
     - A
     - intrinsic output current at code 16, v_ref and t_ref
     - 99.06 n, 99.31 n
   * - v_ref
     - V
     - supply of the current law
     - 1.5
   * - s1_src, s1_snk
     - 1/V
     - first-order supply term
     - -7.6e-5, 2.5e-3
   * - s2_src, s2_snk
     - 1/V^2
     - second-order supply term
     - -1.8e-3, -1.8e-3
   * - g_trim
     -
     - trim law exponent g
     - 1.0869
   * - r_fixed
     - trim units
     - fixed part of the trim chain
     - 45
   * - r_on
     - trim units
     - on-resistance of one closed switch
     - 0.0076
   * - t_ref
     - C
     - temperature of the characterisation
     - 27
   * - xt
     -
     - temperature exponent
     - 0.656
   * - tc2
     - 1/K^2
     - second-order temperature term
     - 4.4e-6
   * - v_src, v_snk
     - V
     - compliance knee
     - 0.0740, 0.0409
   * - n_src, n_snk
     -
     - compliance knee exponent
     - 1.258, 0.931
   * - go_src, go_snk
     - 1/V
     - relative output conductance
     - 2.7e-3, 6.5e-4
   * - k_q
     -
     - internal supply current per ampere of output current
     - 3.566
   * - i_q
     - A
     - rest of the internal supply current at v_ref
     - 21.8 n
   * - q1, q2
     - A/V, A/V^2
     - supply terms of that rest
     - 49.4 n, 27.4 n
   * - v_start
     - V
     - supply below which no current flows
     - 0.776
   * - v_span
     - V
     - supply from v_start to the full current
     - 0.0423
   * - tau
     - s
     - start-up time constant at v_ref
     - 4.48 u
   * - tau_slope
     - 1/V
     - fall of the log of the time constant per volt of supply above v_ref
     - 1.87
   * - sigma
     -
     - relative 1-sigma of one output's mismatch
     - 0.0161
   * - dev_src0 to dev_snk1
     - sigma
     - instance parameters: each output's deviation, 0 by default
     -

A Monte Carlo run draws ``dev_src0`` to ``dev_snk1`` per instance, for example with ``agauss(0, 1, 1)``.

Trim pins between the levels
----------------------------

A trim pin reads as ``b = (1 + tanh((V(trim, vss) - V(vdd, vss) / 2) / 10 mV)) / 2``. It is high above half
the supply and low below it, and a pin 50 mV or more from the threshold reads within 1e-4 of its level. A
pin held at exactly half the supply counts as half a bit: half of the segment's units and half of a switch
stay in the chain, which gives a current between the two codes. The transition is smooth so that a sweep
through the threshold converges. The block's nfet_01v8 switches have their own threshold, which was not
characterised, so a part should drive its trim pins to the rails.

Characterisation
----------------

``tclsh tools/characterise.tcl`` (or ``make characterise``) extracts the block with ``signoff extract`` into
``build/characterise``, then runs ``benches/wmf_ref/model.sp`` with its characterisation steps, one ngspice
launch per corner and one mismatch launch at tt, as many at once as there are cores. Each launch loads the
project's lean header of the corner and runs in signoff's compatibility mode (``ngbehavior=hsa``).
``--netlist`` takes a netlist that is already extracted.

- The supply law comes from a DC sweep of vdd from 1.8 to 1.2 V at code 16, after the compliance is divided
  out, and the supply current from the same sweep at codes 0, 16 and 31.
- The knee of each output kind comes from a sweep of its pins to the rail at 1.8 V. go is the slope of the
  points 0.45 V or more from the rail, and v and n put the model's 50% and 99% points on the block's.
- xt and tc2 come from a DC sweep of temperature from -41 to 125 C at 1.5 V and code 16, up and down from
  27 C.
- v_start and v_span put the smoothstep's 10% and 90% points on those of isnk0 on a 1 ms ramp of vdd.
- tau and tau_slope put the model's t90 on the block's on both 10 us ramps, to 1.8 and 1.2 V: for each
  slope tau meets the ramp to 1.8 V, and the slope is bisected until the ramp to 1.2 V meets too, by
  integrating the model's equations in Tcl. The start-up of DR15 takes about twice as long at 1.2 V as at
  1.8 V, which one time constant could not meet within 25% on both ramps.
- sigma is the rms of the four outputs' 1-sigma over mean in 40 fixed-seed samples of the kit's mismatch at
  tt, 1.5 V and code 16. ``mc_source`` reloads the circuit with new draws, after a ``setseed`` of the
  sample's number.

A step of more than 10% in any current between neighbouring points of a sweep fails the run, because it is an
operating point off the running state. The extracted block at sf landed on one at 1.2 V and code 31 (3.3 uA
out) when that sweep came down from 1.8 V, so the code 31 sweep runs up from 1.2 V.

The committed file was written by ``tclsh tools/characterise.tcl --jobs 8`` on 2026-12-26 at 17:04 on the
block extracted then, on an 8-core machine with nothing else running. The whole command, extraction
included, took 2 min 37 s and 10 min 28 s of CPU. Each card's comment gives its fit errors. The outputs fit
within 0.34% and the supply current within 0.24% at codes 0, 16 and 31 from 1.2 to 1.8 V, the temperature
law within 0.32% from -41 to 125 C, t90 within 0.05% on both ramps at every corner (the fit's own
integration, which the model bench checks in ngspice below), and sigma came out at 0.0161.

Model bench
-----------

The ``model`` bench is a command bench, ``tclsh tools/model_bench.tcl``. At each corner it runs
``benches/wmf_ref/model.sp`` on the extracted block (signoff's header and netlist) and then on the model
with the corner's card, one launch each, one after the other. The deck holds:

- DC sweeps of vdd from 1.8 to 1.2 V in 50 mV steps at codes 16, 31 and 0, with each output and the supply
  current;
- a sweep of each output pair's pins from 0.5 to 0.1 V off their rail in 20 mV steps at 1.8 V and code 16,
  for the compliance voltage, the pin voltage at 99% of the output's current at its load;
- 10 us ramps of vdd to 1.8 and 1.2 V at code 0, for t90, the last time isnk0 crosses 90% of its current at
  that supply.

The bench prints the largest difference of each figure and where it sits.

.. list-table::
   :header-rows: 1

   * - figure
     - compared
     - row limit
   * - model_i_out_err_pct
     - every output, codes 0, 16 and 31, 13 supplies, in % of the block's
     - 2
   * - model_i_vdd_err_pct
     - supply current, codes 0, 16 and 31, 13 supplies, in %
     - 5
   * - model_t90_err_pct
     - t90 of both ramps, in %
     - 20
   * - model_compliance_err_mv
     - compliance voltage of every output at 1.8 V, in mV
     - 50
   * - model_speed_ratio
     - CPU time of the block's launch over the model's
     - stretch, 10
   * - block_cpu_s, model_cpu_s, block_wall_s
     - the launches' CPU times and the block's wall time
     -

Compliance is held at 1.8 V alone. At 1.2 V the extracted block at sf needed gmin stepping at every point
of the sweep in signoff's compatibility mode, which took 27 of the 39 s of CPU of that corner. In the one
run with the 1.2 V sweeps, on the block extracted earlier on 2026-12-26 and its own cards, the model's
compliance at 1.2 V was within 5.0 mV of the block's (ff, isrc0) at all eleven corners.

Figures
-------

Made by the ``model`` bench in the sign-off run started at 17:49 on 2026-12-26 on commit ea05d46 (``signoff
run signoff/wmf_ref.toml``, rows ``model_*``), with the cards of the characterisation run of 17:04 on the same
extraction. The machine has 8 cores and ran ``make crossings`` beside the sign-off, about 16 ngspice launches
at once, so the CPU times below are inflated against an idle machine.

The worst current is 0.34% at ss with res low, the worst supply current 0.24% at the same corner, the worst
t90 0.08% at ff with res high (the time constant and its slope in the supply are fitted on the two ramps that
the bench compares, so this shows the compiled law, not a prediction), and the worst compliance voltage
0.68 mV at sf with res high. The speed ratio runs from 869 (ff with res high) to 2312 (sf with res high):
the model's launch takes 19 to 27 ms of CPU, the block's 21.6 to 60.1 s per corner.

.. list-table::
   :header-rows: 1

   * - corner
     - current, %
     - supply current, %
     - t90, %
     - compliance, mV
     - speed ratio
     - block CPU, s
   * - tt
     - 0.145
     - 0.178
     - 0.060
     - 0.57
     - 1207
     - 22.9
   * - ss
     - 0.171
     - 0.184
     - 0.047
     - 0.65
     - 1078
     - 29.1
   * - ff
     - 0.115
     - 0.171
     - 0.077
     - 0.14
     - 991
     - 25.8
   * - sf
     - 0.147
     - 0.187
     - 0.066
     - 0.59
     - 1865
     - 42.9
   * - fs
     - 0.142
     - 0.175
     - 0.067
     - 0.32
     - 901
     - 21.6
   * - tt_res_high
     - 0.171
     - 0.186
     - 0.063
     - 0.65
     - 1083
     - 23.8
   * - tt_res_low
     - 0.310
     - 0.218
     - 0.063
     - 0.43
     - 950
     - 24.7
   * - ss_res_low
     - 0.337
     - 0.235
     - 0.053
     - 0.65
     - 1566
     - 39.2
   * - ff_res_high
     - 0.190
     - 0.178
     - 0.079
     - 0.27
     - 869
     - 23.5
   * - sf_res_high
     - 0.166
     - 0.196
     - 0.068
     - 0.68
     - 2312
     - 60.1
   * - fs_res_low
     - 0.309
     - 0.225
     - 0.073
     - 0.20
     - 1007
     - 27.2

Limits
------

- The current, supply current, compliance and t90 are compared at the conditions that they were fitted at.
  Codes 0 and 31 are the exception: their law comes from the solver and the fits, and the outputs at all
  three codes fit the block within 0.34%. The bench therefore shows that the compiled model and its cards
  agree with the block where it was characterised, not that the model extrapolates.
- t90 is matched on the two ramps it was fitted on; between them the time constant follows the exponential
  in the supply, which was not compared with the block.
- The block's outputs overshoot on start-up: on the 10 us ramp to 1.8 V at tt and code 0, isnk0 reaches
  1.67 uA, about 21 times its current, and is still 7% above it 30 us after the ramp ends. The model rises
  without overshoot.
- Mismatch is the same sigma on every output and at every corner, taken at tt. In the block the core's
  mismatch moves all four outputs together and only the bank's part is per output, so the model's outputs
  are less correlated than the block's.
- Temperature is characterised on the current at 1.5 V and code 16. The knee, the start-up and the supply
  law do not move with temperature in the model, and the internal supply current follows the outputs' law.
- The knee is fitted at 1.8 V and serves every supply. A pin beyond its rail gives no current, where the
  block's junctions conduct: with vdd at 0 and isrc0 at 0.5 V the block's pin carries -107 nA at tt, in an
  operating point of the same extraction on 2026-12-26.
- Below 1.2 V the current law is the quadratic of the 1.2 to 1.8 V fit, times the start factor.
- Noise, pin capacitance and the AC behaviour of the outputs are left out.
