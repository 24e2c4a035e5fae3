.param i_run=100n supply=1.8 back=45u first_extra=0

.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vdd vss isnk0 startup_delay_core
Rs s vss 1meg
Rvc vc vss 1meg
Rnd nd vss 1meg
Bsnk1 isnk1 vss I = 100n
Bsrc0 vdd isrc0 I = 100n
Bsrc1 vdd isrc1 I = 100n
.ends

* CORE
* timer rises at 0.1 V/us while the supply is above 95% of its value, is cleared in about 1 us while the supply
* is below half of it, and is clamped near 10 V. isnk0 runs once timer passes the time left after the ramp
* reaches 95% (9.5 us into a 10 us ramp), so each ramp's return comes back at back. A run that starts with
* the supply up (uic) comes back at back - 9.5 us. Before 100 us, first_extra more is needed, which slows the
* uic runs and the first ramp only. isnk0 rises over about 2 us, as a core does, so that the bench's 1 us steps
* resolve its crossing, and the tanh reaches 0.9 at 0.11 V past its middle, which the threshold takes off.
.subckt startup_delay_core vdd vss isnk0
Bcharge vss timer I = 1e-7 * (v(vdd, vss) > 0.95 * {supply} ? 1 : 0)
Bclear timer vss I = 1e-6 * v(timer, vss) * (v(vdd, vss) < 0.5 * {supply} ? 1 : 0)
Bclamp timer vss I = 1e-6 * max(v(timer, vss) - 10, 0)
Ctimer timer vss 1p
Bsnk0 isnk0 vss I = {i_run} * v(vdd, vss) / {supply}
+ * 0.5 * (1 + tanh((v(timer, vss) - ({back} - 9.5u + {first_extra} * (time < 100u ? 1 : 0)) * 1e5 + 0.11) / 0.1))
Rpg pg vss 1meg
Rpc pc vss 1meg
Rng ng vss 1meg
Rx x vss 1meg
Rnb1 nb1 vss 1meg
Rj j vss 1meg
Rjb jb vss 1meg
Rk k vss 1meg
.ends
