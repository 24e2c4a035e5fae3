wmf_ref startup: 90% time after a supply ramp and escape from the zero state on every way the part comes up, at code 0

.param vdd=1.8
.param up=1
.param ramp=10u
.param dip=0
.param guess=1
.param held=0

* SUPPLY AND LOADS
* With up=0 the supply ramps from 0 over ramp seconds, with up=1 it is already at vdd. With dip=1 it falls to
* 0.2 V 200 us after the ramp, in 1 us, stays there for 100 us and comes back in 10 us.
.param t_dip={ramp + 200u}
.param v_low={vdd - dip * (vdd - 0.2)}
Vdd vdd 0 PWL(0 {up*vdd} {ramp} {vdd} {t_dip} {vdd} {t_dip + 1u} {v_low} {t_dip + 101u} {v_low} {t_dip + 111u} {vdd})
Vss vss 0 0
Vsrc0 isrc0 0 0.5
Vsrc1 isrc1 0 0.5
Bsnk snkref 0 V = max(v(vdd) - 0.5, 0)
Vsnk0 snkref isnk0 0
Vsnk1 snkref isnk1 0

* CODE 0
Xdut vdd vss vss vss vss vss vss isrc0 isrc1 isnk0 isnk1 wmf_ref

* ZERO STATE, LATCH RELEASED
* Core gates at their off rails, j low and jb high, as a core that stopped with the supply up leaves them.
* Only the uic run starts from these values. Every other run starts at vdd 0, where they hold anyway. vdd
* is set too, since uic would otherwise charge every capacitor to vdd as if the supply stepped up at 0.
.ic v(xdut.xcore.pg)={up*vdd} v(xdut.xcore.pc)={up*vdd} v(xdut.xcore.ng)=0 v(xdut.vc)=0
.ic v(xdut.xcore.j)=0 v(xdut.xcore.jb)={up*vdd} v(vdd)={up*vdd}

* RUNNING STATE
* Plain Newton from these guesses lands on the running point, where gmin stepping overflows in the resistor
* model. ngspice also starts a uic run from the nodesets, so the transients run with guess=0. With held=1
* the start-up is set on (j at vdd, jb at 0, pg pulled to 0 by the injector), and the operating point must
* still release it. With pg left at its running guess there, Newton overflowed in the resistor model at sf
* and 1.2 V.
.nodeset v(xdut.xcore.pg)={guess*(vdd-0.6)*(1-held)} v(xdut.xcore.pc)={guess*(vdd-0.69)} v(xdut.xcore.ng)={guess*0.39}
.nodeset v(xdut.xcore.x)={guess*0.3} v(xdut.s)={guess*0.084} v(xdut.vc)={guess*0.75} v(xdut.nd)={guess*0.45}
.nodeset v(xdut.xcore.nb1)={guess*0.29} v(xdut.xcore.j)={held*vdd} v(xdut.xcore.jb)={guess*(1-held)*vdd}

* Voltage tolerance of 100 uV. With the default 1 uV the extracted core's nodes near 0 V hold the slow ramps
* to steps of tens of ns, and one launch took over 12 minutes (36 s with 100 uV). The ratios and t90 moved by
* less than 0.01% and 0.01 us.
.option method=gear vntol=1e-4

.control
* OPERATING CURRENT
op
* Values are carried between analyses in variables, because each analysis starts a new plot.
let i_op = i(Vsnk0)
let threshold = 0.9 * i_op
set i_op = "$&i_op"
set threshold = "$&threshold"
let i_op_na = i_op * 1e9
print i_op_na

* START-UP HELD ON
alterparam held=1
reset
op
let held_ratio = i(Vsnk0) / $i_op
let held_j_v = v(xdut.xcore.j)
print held_ratio held_j_v
alterparam held=0

* ZERO STATE, SUPPLY UP
alterparam guess=0
reset
tran 0.2u 200u uic
let uic_ratio = i(Vsnk0)[length(i(Vsnk0)) - 1] / $i_op
set zero_ratio_min = "$&uic_ratio"
print uic_ratio

* RAMPS
* The 90% time is taken on the 10 us ramp. A core that never reaches the threshold there prints no t90_us,
* so that its row fails.
alterparam up=0
reset
tran 0.2u 210u
let ramp_10u_ratio = i(Vsnk0)[length(i(Vsnk0)) - 1] / $i_op
print ramp_10u_ratio
let zero_ratio_min = min($zero_ratio_min, ramp_10u_ratio)
set zero_ratio_min = "$&zero_ratio_min"
if ramp_10u_ratio ge 0.9
  meas tran t90 when i(Vsnk0)=$threshold cross=last
  let t90_us = t90 * 1e6
  print t90_us
else
  echo "isnk0 never reaches 90% of the operating current on the 10 us ramp"
end

alterparam ramp=1m
reset
tran 0.5u 1.2m 0 1u
let ramp_1m_ratio = i(Vsnk0)[length(i(Vsnk0)) - 1] / $i_op
print ramp_1m_ratio
let zero_ratio_min = min($zero_ratio_min, ramp_1m_ratio)
set zero_ratio_min = "$&zero_ratio_min"

alterparam ramp=10m
reset
tran 2u 10.2m 0 2u
let ramp_10m_ratio = i(Vsnk0)[length(i(Vsnk0)) - 1] / $i_op
print ramp_10m_ratio
let zero_ratio_min = min($zero_ratio_min, ramp_10m_ratio)
set zero_ratio_min = "$&zero_ratio_min"

* BROWN-OUT
* Up on the 10 us ramp, then the dip, then 200 us at vdd.
alterparam ramp=10u
alterparam dip=1
reset
tran 0.2u 521u 0 0.2u
let brownout_ratio = i(Vsnk0)[length(i(Vsnk0)) - 1] / $i_op
print brownout_ratio
let zero_ratio_min = min($zero_ratio_min, brownout_ratio)
print zero_ratio_min
.endc

.end
