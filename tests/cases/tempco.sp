.param i_room=100n slope=0 curvature=0 t_vertex=25

.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vss tempco_core
Rs s vss 1meg
Rvc vc vss 1meg
Rnd nd vss 1meg

* OUTPUTS
* Only isnk0 moves with temperature, the one output the deck reads.
Bsnk0 isnk0 vss I = {i_room} * (1 + {slope} * (temper - 25) + {curvature} * (temper - {t_vertex})^2)
Bsnk1 isnk1 vss I = 100n
Bsrc0 vdd isrc0 I = 100n
Bsrc1 vdd isrc1 I = 100n
.ends

.subckt tempco_core vss
Rpg pg vss 1meg
Rpc pc vss 1meg
Rng ng vss 1meg
Rx x vss 1meg
Rnb1 nb1 vss 1meg
Rj j vss 1meg
Rjb jb vss 1meg
Rk k vss 1meg
.ends
