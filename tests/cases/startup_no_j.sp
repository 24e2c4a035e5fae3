.param i_run=100n tau=6.5u supply=1.8

.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vdd vss isnk0 startup_no_j_core
Rs s vss 1meg
Rvc vc vss 1meg
Rnd nd vss 1meg
Bsnk1 isnk1 vss I = 100n
Bsrc0 vdd isrc0 I = 100n
Bsrc1 vdd isrc1 I = 100n
.ends

* CORE
* The RC stand-in without the net j, which the start-up bench sets and probes.
.subckt startup_no_j_core vdd vss isnk0
Btarget target vss V = 0.4 * v(vdd, vss) / {supply}
Rcharge target u 1meg
Ccharge u vss {tau / 1meg}
Bsnk0 isnk0 vss I = {i_run} * v(u, vss) / 0.4
Rpg pg vss 1meg
Rpc pc vss 1meg
Rng ng vss 1meg
Rx x vss 1meg
Rnb1 nb1 vss 1meg
Rjb jb vss 1meg
Rk k vss 1meg
.ends
