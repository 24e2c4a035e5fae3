.param i_run=100n g_hold=1u supply=1.8

.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vdd vss isnk0 startup_held_core
Rs s vss 1meg
Rvc vc vss 1meg
Rnd nd vss 1meg
Bsnk1 isnk1 vss I = 100n
Bsrc0 vdd isrc0 I = 100n
Bsrc1 vdd isrc1 I = 100n
.ends

* CORE
* isnk0 follows the supply. j has stable points at 0 and vdd with its threshold at vdd / 2, and raises isnk0
* by the fraction v(j) / supply, so a start-up left on doubles the current. The 1 Tohm leak gives j a DC
* path while the supply is at 0, where Bhold has no slope.
.subckt startup_held_core vdd vss isnk0
Bhold vss j I = {g_hold} * v(j, vss) * (2 * v(j, vss) - v(vdd, vss)) * (v(vdd, vss) - v(j, vss))
+ / {supply * supply}
Cj j vss 1p
Rleak j vss 1e12
Bsnk0 isnk0 vss I = {i_run} * v(vdd, vss) / {supply} * (1 + v(j, vss) / {supply})
Rpg pg vss 1meg
Rpc pc vss 1meg
Rng ng vss 1meg
Rx x vss 1meg
Rnb1 nb1 vss 1meg
Rjb jb vss 1meg
Rk k vss 1meg
.ends
