wmf_ref mc: output currents at 1.5 V at code 16, or the code furrow calibrate picks without mismatch, one sample per run

.param vdd=1.8

* SUPPLY AND LOADS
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
* Guesses at 1.5 V, so that no sample needs gmin stepping, which can overflow in the resistor model.
.nodeset v(xdut.xcore.pg)=0.9 v(xdut.xcore.pc)=0.81 v(xdut.xcore.ng)=0.39 v(xdut.xcore.x)=0.3
.nodeset v(xdut.s)=0.084 v(xdut.vc)=0.75 v(xdut.nd)=0.45 v(xdut.xcore.nb1)=0.29
.nodeset v(xdut.xcore.j)=0.002 v(xdut.xcore.k)=1.5

.control
* A one-point sweep holds the supply at 1.5 V at every corner.
dc Vdd 1.5 1.5 0.1

let i_src0_na = i(Vsrc0) * 1e9
let i_src1_na = i(Vsrc1) * 1e9
let i_snk0_na = i(Vsnk0) * 1e9
let i_snk1_na = i(Vsnk1) * 1e9
print i_src0_na i_src1_na i_snk0_na i_snk1_na
.endc

.end
