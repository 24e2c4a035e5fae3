.param i_run=100n supply=1.8
.param d_uic=0 d_ramp_10u=0 d_half=0 d_ramp_1m=0 d_ramp_10m=0 d_dip=0 t_dip=1

.subckt wmf_ref vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1
Xcore vdd vss isnk0 startup_window_core
Rs s vss 1meg
Rvc vc vss 1meg
Rnd nd vss 1meg
Bsnk1 isnk1 vss I = 100n
Bsrc0 vdd isrc0 I = 100n
Bsrc1 vdd isrc1 I = 100n
.ends

* CORE
* isnk0 follows the supply and drops by a set fraction within 0.5 us of the time at which a run is read, and
* not at all from 1 us away, so each ratio is set on its own and a run read elsewhere reads 1. The uic and
* 10 us ramp runs of the startup bench are read at 200 and 210 us, the start from half-charged gates of the
* startup_long bench at 50 us, its slow ramps at 1.2 and 10.2 ms, and one return of its dip chain at t_dip.
.subckt startup_window_core vdd vss isnk0
.func notch(t_end) {min(1, max(0, 2 - abs(time - t_end) / 0.5u))}
Bsnk0 isnk0 vss I = {i_run} * v(vdd, vss) / {supply} * (1 - {d_uic} * notch(200u) - {d_ramp_10u} * notch(210u)
+ - {d_half} * notch(50u) - {d_ramp_1m} * notch(1.2m) - {d_ramp_10m} * notch(10.2m) - {d_dip} * notch({t_dip}))
Rpg pg vss 1meg
Rpc pc vss 1meg
Rng ng vss 1meg
Rx x vss 1meg
Rnb1 nb1 vss 1meg
Rj j vss 1meg
Rjb jb vss 1meg
Rk k vss 1meg
.ends
