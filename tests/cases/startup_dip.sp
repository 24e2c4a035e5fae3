.param i_run=100n supply=1.8

.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vdd vss isnk0 startup_dip_core
Rs s vss 1meg
Rvc vc vss 1meg
Rnd nd vss 1meg
Bsnk1 isnk1 vss I = 100n
Bsrc0 vdd isrc0 I = 100n
Bsrc1 vdd isrc1 I = 100n
.ends

* CORE
* isnk0 follows the supply, then dips to 70% between 15 and 26 us with 1 us edges, so a ramp run crosses 90%
* three times.
.subckt startup_dip_core vdd vss isnk0
Bdip dip vss V = min(1, max(0, (time - 15u) / 1u)) * min(1, max(0, (26u - time) / 1u))
Rdip dip vss 1meg
Bsnk0 isnk0 vss I = {i_run} * v(vdd, vss) / {supply} * (1 - 0.3 * v(dip, vss))
Rpg pg vss 1meg
Rpc pc vss 1meg
Rng ng vss 1meg
Rx x vss 1meg
Rnb1 nb1 vss 1meg
Rj j vss 1meg
Rjb jb vss 1meg
Rk k vss 1meg
.ends
