.param i_16=100n law_g=1 fixed=45 scale_src0=1 scale_src1=1 scale_snk0=1 scale_snk1=1

.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
* CODE
* The trim pins read as bits against vdd, and the current goes as (R(16) / R(code)) ^ law_g with
* R(code) = fixed + 31 - code units.
Bcode code vss V = 16 * v(trim4, vss) / v(vdd, vss) + 8 * v(trim3, vss) / v(vdd, vss)
+ + 4 * v(trim2, vss) / v(vdd, vss) + 2 * v(trim1, vss) / v(vdd, vss) + v(trim0, vss) / v(vdd, vss)
Rcode code vss 1meg
Blaw law vss V = pwr(({fixed} + 15) / ({fixed} + 31 - v(code, vss)), {law_g})
Rlaw law vss 1meg

* OUTPUTS
Bsrc0 vdd isrc0 I = {i_16} * {scale_src0} * v(law, vss)
Bsrc1 vdd isrc1 I = {i_16} * {scale_src1} * v(law, vss)
Bsnk0 isnk0 vss I = {i_16} * {scale_snk0} * v(law, vss)
Bsnk1 isnk1 vss I = {i_16} * {scale_snk1} * v(law, vss)

* INNER NETS THE BENCHES NAME
Rs s vss 1meg
Rvc vc vss 1meg
Rnd nd vss 1meg
Xcore vss calibrate_core
.ends

.subckt calibrate_core vss
Rpg pg vss 1meg
Rpc pc vss 1meg
Rng ng vss 1meg
Rx x vss 1meg
Rnb1 nb1 vss 1meg
Rj j vss 1meg
Rjb jb vss 1meg
Rk k vss 1meg
.ends
