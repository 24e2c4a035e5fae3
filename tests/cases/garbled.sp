.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vss garbled_core
Rs s vss 1meg
Rvc vc vss 1meg
Rnd nd vss 1meg

* OUTPUTS
* The isnk1 diode names a model that no file defines.
Bsnk0 isnk0 vss I = 100n
Dsnk1 isnk1 vss no_such_model
Bsrc0 vdd isrc0 I = 100n
Bsrc1 vdd isrc1 I = 100n
.ends

.subckt garbled_core vss
Rpg pg vss 1meg
Rpc pc vss 1meg
Rng ng vss 1meg
Rx x vss 1meg
Rnb1 nb1 vss 1meg
Rj j vss 1meg
Rjb jb vss 1meg
Rk k vss 1meg
.ends
