.param i_src0=100n i_src1=100n i_snk0=100n i_snk1=100n
.param k_src0=0 k_src1=0 k_snk0=0 k_snk1=0
.param i_quiescent=5u

.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vss outputs_core
Rs s vss 1meg
Rvc vc vss 1meg
Rnd nd vss 1meg
Iquiescent vdd vss {i_quiescent}

* OUTPUTS
* Each output is I (1 + k (vdd - 1.5)). Sources are fed from vdd, so they add to the supply current.
Bsrc0 vdd isrc0 I = {i_src0} * (1 + {k_src0} * (v(vdd, vss) - 1.5))
Bsrc1 vdd isrc1 I = {i_src1} * (1 + {k_src1} * (v(vdd, vss) - 1.5))
Bsnk0 isnk0 vss I = {i_snk0} * (1 + {k_snk0} * (v(vdd, vss) - 1.5))
Bsnk1 isnk1 vss I = {i_snk1} * (1 + {k_snk1} * (v(vdd, vss) - 1.5))
.ends

.subckt outputs_core vss
Rpg pg vss 1meg
Rpc pc vss 1meg
Rng ng vss 1meg
Rx x vss 1meg
Rnb1 nb1 vss 1meg
Rj j vss 1meg
Rjb jb vss 1meg
Rk k vss 1meg
.ends
