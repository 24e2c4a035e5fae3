.param i_run=100n g_latch=1u g_kick=1u

.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vdd vss isnk0 startup_static_core
Rs s vss 1meg
Rvc vc vss 1meg
Rnd nd vss 1meg
Bsnk1 isnk1 vss I = 100n
Bsrc0 vdd isrc0 I = 100n
Bsrc1 vdd isrc1 I = 100n
.ends

* CORE
* x has stable points at 0 and 0.3 V as in the parked stand-in, and collapses to 0 while the supply is below
* about 0.5 V. x is kicked whenever the supply is above about 0.6 V and x is below 0.3 V.
.subckt startup_static_core vdd vss isnk0
Blatch vss x I = {g_latch} * v(x, vss) * (v(x, vss) / 0.15 - 1) * (1 - v(x, vss) / 0.3)
Bcollapse x vss I = {g_latch} * v(x, vss) * min(1, max(0, (0.6 - v(vdd, vss)) / 0.2))
Bkick vss x I = {g_kick} * min(1, max(0, (v(vdd, vss) - 0.5) / 0.2)) * max(1 - v(x, vss) / 0.3, 0)
Clatch x vss 1p
Bsnk0 isnk0 vss I = {i_run} * v(x, vss) / 0.3
Rpg pg vss 1meg
Rpc pc vss 1meg
Rng ng vss 1meg
Rnb1 nb1 vss 1meg
Rj j vss 1meg
Rjb jb vss 1meg
Rk k vss 1meg
.ends
