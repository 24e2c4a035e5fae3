.param i_run=100n tau_gate=100u supply=1.8

.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vdd vss isnk0 startup_coupled_core
Rs s vss 1meg
Rvc vc vss 1meg
Rnd nd vss 1meg
Bsnk1 isnk1 vss I = 100n
Bsrc0 vdd isrc0 I = 100n
Bsrc1 vdd isrc1 I = 100n
.ends

* CORE
* isnk0 as in the gate stand-in, but the capacitor on pg goes to vdd, as the gate capacitance of a pmos does.
* A supply step moves pg with it, and on a ramp pg is vdd less its lag behind one RC.
.subckt startup_coupled_core vdd vss isnk0
Bsnk0 isnk0 vss I = {i_run} * v(vdd, vss) / {supply} * (1 - v(pg, vss) / {supply})
Rpg pg vss 1meg
Cpg pg vdd {tau_gate / 1meg}
Rpc pc vss 1meg
Rng ng vss 1meg
Rx x vss 1meg
Rnb1 nb1 vss 1meg
Rj j vss 1meg
Rjb jb vss 1meg
Rk k vss 1meg
.ends
