.param i_run=100n g_latch=1u g_kick=10u

.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vdd vss isnk0 startup_edge_core
Rs s vss 1meg
Rvc vc vss 1meg
Rnd nd vss 1meg
Bsnk1 isnk1 vss I = 100n
Bsrc0 vdd isrc0 I = 100n
Bsrc1 vdd isrc1 I = 100n
.ends

* CORE
* x has stable points at 0 and 0.3 V as in the parked stand-in, and collapses to 0 while the supply is below
* about 0.5 V. j is a 1 us high-pass of the supply and kicks x while above 50 mV. A 10 us ramp gives j about
* 0.18 V, a 1 ms ramp only 1.8 mV.
* k starts above 0 only in the uic runs (0.3 V or vdd), and also kicks x while it discharges, so that those
* runs start without a supply edge.
.subckt startup_edge_core vdd vss isnk0
Blatch vss x I = {g_latch} * v(x, vss) * (v(x, vss) / 0.15 - 1) * (1 - v(x, vss) / 0.3)
Bcollapse x vss I = {g_latch} * v(x, vss) * min(1, max(0, (0.6 - v(vdd, vss)) / 0.2))
Bkick vss x I = {g_kick} * (max(v(j, vss) - 0.05, 0) + max(v(k, vss) - 0.05, 0)) * max(1 - v(x, vss) / 0.3, 0)
Clatch x vss 1p
Bsnk0 isnk0 vss I = {i_run} * v(x, vss) / 0.3
Cj vdd j 1p
Rj j vss 1meg
Ck k vss 10p
Rk k vss 1meg
Rpg pg vss 1meg
Rpc pc vss 1meg
Rng ng vss 1meg
Rnb1 nb1 vss 1meg
.ends
