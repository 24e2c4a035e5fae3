wmf_ref trimmed: the four outputs over 1.2 to 1.8 V of one Monte Carlo part at the code of its own trim

.param vdd=1.8

* SUPPLY AND LOADS
* The load pins follow vdd through controlled sources, as in the dc bench.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc0 isrc0 0 0.5
Vsrc1 isrc1 0 0.5
Esnk snkref 0 vdd 0 1
Vsnk0 snkref isnk0 0.5
Vsnk1 snkref isnk1 0.5

* TRIM
* Code 16 on pins that follow vdd. furrow calibrate sets the code that it picks for this sample through the
* gains. The calibration reads isrc0 alone at 1.5 V (--output isrc0 in signoff/wmf_ref.toml), as a tester
* trims a part on one of its pins; the other three outputs follow at that code with their own mismatch.
Etrim4 trim4 0 vdd 0 1
Etrim3 trim3 0 vdd 0 0
Etrim2 trim2 0 vdd 0 0
Etrim1 trim1 0 vdd 0 0
Etrim0 trim0 0 vdd 0 0
Xdut vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1 wmf_ref

* RUNNING STATE
* The guesses and tolerances of the dc bench.
.nodeset v(xdut.xcore.pg)=0.6 v(xdut.xcore.pc)=0.51 v(xdut.xcore.ng)=0.39 v(xdut.xcore.x)=0.3
.nodeset v(xdut.s)=0.084 v(xdut.vc)=0.75 v(xdut.nd)=0.45 v(xdut.xcore.nb1)=0.29
.nodeset v(xdut.xcore.j)=0.002 v(xdut.xcore.k)=1.2
.option reltol=1e-5 abstol=1e-15 vntol=1e-9 itl2=200 gmin=1e-13

.control
* The current rows need the extremes over supply, not S, so 50 mV steps do.
dc Vdd 1.8 1.2 -0.05

let low = vecmin(i(Vsrc0))
let low = min(low, vecmin(i(Vsrc1)))
let low = min(low, vecmin(i(Vsnk0)))
let low = min(low, vecmin(i(Vsnk1)))
let high = vecmax(i(Vsrc0))
let high = max(high, vecmax(i(Vsrc1)))
let high = max(high, vecmax(i(Vsnk0)))
let high = max(high, vecmax(i(Vsnk1)))
let i_out_min_na = low * 1e9
let i_out_max_na = high * 1e9
print i_out_min_na i_out_max_na
.endc

.end
