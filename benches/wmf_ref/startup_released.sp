wmf_ref startup_released: escape from the zero state with the start-up latch already released, at code 0

.param vdd=1.8
.param guess=1

* SUPPLY AND LOADS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc0 isrc0 0 0.5
Vsrc1 isrc1 0 0.5
Esnk snkref 0 vdd 0 1
Vsnk0 snkref isnk0 0.5
Vsnk1 snkref isnk1 0.5

* CODE 0
Xdut vdd vss vss vss vss vss vss isrc0 isrc1 isnk0 isnk1 wmf_ref

* DEAD CORE, RELEASED LATCH
* The state left when the core stops with the supply up: core gates at their off rails, the latch node j low
* and jb high.
.ic v(xdut.xcore.pg)={vdd} v(xdut.xcore.pc)={vdd} v(xdut.xcore.ng)=0 v(xdut.vc)=0
.ic v(xdut.xcore.j)=0 v(xdut.xcore.jb)={vdd} v(vdd)={vdd}

* RUNNING STATE
* ngspice also starts a uic run from the nodesets, so the transient runs with guess=0.
.nodeset v(xdut.xcore.pg)={guess*(vdd-0.6)} v(xdut.xcore.pc)={guess*(vdd-0.69)} v(xdut.xcore.ng)={guess*0.39}
.nodeset v(xdut.xcore.x)={guess*0.3} v(xdut.s)={guess*0.084} v(xdut.vc)={guess*0.75} v(xdut.nd)={guess*0.45}
.nodeset v(xdut.xcore.nb1)={guess*0.29}

.option method=gear

.control
* OPERATING CURRENT
op
let i_op = i(Vsnk0)
set i_op = "$&i_op"

* DEAD CORE
alterparam guess=0
reset
tran 50n 200u uic
let i_end = i(Vsnk0)[length(i(Vsnk0)) - 1]
let zero_ratio = i_end / $i_op
print zero_ratio
.endc

.end
