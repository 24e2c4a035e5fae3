.param k_trim=2.5u offset=10
.param w4=16 w3=8 w2=4 w1=2 w0=1

.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vss trim_core
Rs s vss 1meg
Rvc vc vss 1meg
Rnd nd vss 1meg

* CODE
* A pin above half the supply is a 1. The weights are parameters, so a case can exchange two bits.
Bcode code vss V = {w4} * u(v(trim4, vss) - v(vdd, vss) / 2) + {w3} * u(v(trim3, vss) - v(vdd, vss) / 2)
+ + {w2} * u(v(trim2, vss) - v(vdd, vss) / 2) + {w1} * u(v(trim1, vss) - v(vdd, vss) / 2)
+ + {w0} * u(v(trim0, vss) - v(vdd, vss) / 2)

* OUTPUTS
Bsnk0 isnk0 vss I = {k_trim} / ({offset} + 31 - v(code, vss))
Bsnk1 isnk1 vss I = 100n
Bsrc0 vdd isrc0 I = 100n
Bsrc1 vdd isrc1 I = 100n
.ends

.subckt trim_core vss
Rpg pg vss 1meg
Rpc pc vss 1meg
Rng ng vss 1meg
Rx x vss 1meg
Rnb1 nb1 vss 1meg
Rj j vss 1meg
Rjb jb vss 1meg
Rk k vss 1meg
.ends
