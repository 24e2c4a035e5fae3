wmf_ref dc: output currents and supply sensitivity over 1.2 to 1.8 V at code 16, or at the code that furrow calibrate picks

.param vdd=1.8

* SUPPLY AND LOADS
* The load pins follow vdd through controlled sources, so the vdd source carries the block's current alone.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc0 isrc0 0 0.5
Vsrc1 isrc1 0 0.5
Esnk snkref 0 vdd 0 1
Vsnk0 snkref isnk0 0.5
Vsnk1 snkref isnk1 0.5

* TRIM
* Code 16 on pins that follow vdd. furrow calibrate sets the code through the gains.
Etrim4 trim4 0 vdd 0 1
Etrim3 trim3 0 vdd 0 0
Etrim2 trim2 0 vdd 0 0
Etrim1 trim1 0 vdd 0 0
Etrim0 trim0 0 vdd 0 0
Xdut vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1 wmf_ref

* RUNNING STATE
* Guesses at 1.2 V. Plain zeros can need gmin stepping, which can overflow in the resistor model. The sweep
* starts at 1.8 V, where these guesses still led to the running state at every corner in the runs of
* 2026-12-26 (the calibration's operating points come first, at 1.5 V, from the same guesses).
.nodeset v(xdut.xcore.pg)=0.6 v(xdut.xcore.pc)=0.51 v(xdut.xcore.ng)=0.39 v(xdut.xcore.x)=0.3
.nodeset v(xdut.s)=0.084 v(xdut.vc)=0.75 v(xdut.nd)=0.45 v(xdut.xcore.nb1)=0.29
.nodeset v(xdut.xcore.j)=0.002 v(xdut.xcore.jb)=1.2

* TOLERANCES
* S comes from 10 mV differences, so the default reltol of 1e-3 alone can read as an S of 0.05. The tighter
* tolerance needs more Newton steps at some points of the sweep, hence itl2.
* gmin is a tenth of the default: on the extracted block at sf, Newton failed at one step of the sweep with a
* singular matrix in the resistor model, and gmin stepping settled on a false point with s at -0.8 V and 3.3 uA
* out. The output rows fail on such a point.
.option reltol=1e-5 abstol=1e-15 vntol=1e-9 itl2=200 gmin=1e-13

.control
* The sweep runs down from 1.8 V. Up from 1.2 V, the run of the fault m_equals_m_prime (a core with no nonzero
* root, at code 31) at fs with res low stopped on an overflow in the resistor model during gmin stepping in
* the signoff run of 2026-12-26, an ngspice error and so no value. Down, the same decks ran at all eleven
* corners without an error, and the design's figures at the eleven corners moved by at most 3e-5 of
* themselves (runs of those decks outside CI on 2026-12-26). It was tried on those runs and is not a cure:
* the fault's runs still need gmin stepping at most points and print singular-matrix warnings at every
* corner. itl2 = 1000 also ran them without an error but took about twice as long. rshunt did too, but it
* hid an output left open from the bench tests.
dc Vdd 1.8 1.2 -0.01

let src0 = i(Vsrc0)
let src1 = i(Vsrc1)
let snk0 = i(Vsnk0)
let snk1 = i(Vsnk1)

let low = vecmin(src0)
let low = min(low, vecmin(src1))
let low = min(low, vecmin(snk0))
let low = min(low, vecmin(snk1))
let high = vecmax(src0)
let high = max(high, vecmax(src1))
let high = max(high, vecmax(snk0))
let high = max(high, vecmax(snk1))

* SENSITIVITY
let supply = v(vdd)
let s_src0 = vecmax(abs(supply / src0 * deriv(src0)))
let s_src1 = vecmax(abs(supply / src1 * deriv(src1)))
let s_snk0 = vecmax(abs(supply / snk0 * deriv(snk0)))
let s_snk1 = vecmax(abs(supply / snk1 * deriv(snk1)))
let s_max = max(max(s_src0, s_src1), max(s_snk0, s_snk1))

meas dc i_vdd_top find i(Vdd) at=1.8

let i_out_min_na = low * 1e9
let i_out_max_na = high * 1e9
let i_vdd_ua = -i_vdd_top * 1e6
print i_out_min_na i_out_max_na s_max i_vdd_ua
.endc

.end
