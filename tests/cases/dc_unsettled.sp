.param spike=0 v_spike=1.3 s_volts=0

.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vss dc_unsettled_core
Vs s vss {s_volts}
Rvc vc vss 1meg
Rnd nd vss 1meg

* OUTPUTS
* 100 nA on every output, raised by the fraction spike at the one sweep point at v_spike, as a point that
* gmin stepping left on a false solution. s sits at s_volts.
Bsrc0 vdd isrc0 I = 100n * (1 + {spike} * (abs(v(vdd, vss) - {v_spike}) < 1m))
Bsrc1 vdd isrc1 I = 100n * (1 + {spike} * (abs(v(vdd, vss) - {v_spike}) < 1m))
Bsnk0 isnk0 vss I = 100n * (1 + {spike} * (abs(v(vdd, vss) - {v_spike}) < 1m))
Bsnk1 isnk1 vss I = 100n * (1 + {spike} * (abs(v(vdd, vss) - {v_spike}) < 1m))
.ends

.subckt dc_unsettled_core vss
Rpg pg vss 1meg
Rpc pc vss 1meg
Rng ng vss 1meg
Rx x vss 1meg
Rnb1 nb1 vss 1meg
Rj j vss 1meg
Rjb jb vss 1meg
Rk k vss 1meg
.ends
