wmf_ref startup: 90% time on a 10 us supply ramp and escape from the zero state with the supply up, at code 0

.param vdd=1.8
.param up=1
.param guess=1

* SUPPLY AND LOADS
* With up=0 the supply ramps from 0 in 10 us, with up=1 it is already at vdd.
Vdd vdd 0 PWL(0 {up*vdd} 10u {vdd})
Vss vss 0 0
Vsrc0 isrc0 0 0.5
Vsrc1 isrc1 0 0.5
Bsnk snkref 0 V = max(v(vdd) - 0.5, 0)
Vsnk0 snkref isnk0 0
Vsnk1 snkref isnk1 0

* CODE 0
Xdut vdd vss vss vss vss vss vss isrc0 isrc1 isnk0 isnk1 wmf_ref

* ZERO STATE, LATCH RELEASED
* Core gates at their off rails and j low, as a core that stopped with the supply up leaves them. The sense
* node k starts high, as a running core leaves it, so that PA does not help and PU alone must arm j.
* Only the uic run starts from these values. The ramp run starts at vdd 0, where they hold anyway. vdd is
* set too, since uic would otherwise charge every capacitor to vdd as if the supply stepped up at 0.
* With settle=1 the nodes start from the operating point, whose values the control lines below set into the
* ic_ parameters.
.param settle=0 ic_pg=0 ic_pc=0 ic_ng=0 ic_vc=0 ic_j=0 ic_k=0 ic_x=0 ic_s=0 ic_nd=0 ic_nb1=0
.ic v(xdut.xcore.pg)={settle*ic_pg+(1-settle)*up*vdd} v(xdut.xcore.pc)={settle*ic_pc+(1-settle)*up*vdd}
.ic v(xdut.xcore.ng)={settle*ic_ng} v(xdut.vc)={settle*ic_vc} v(xdut.xcore.j)={settle*ic_j}
.ic v(xdut.xcore.k)={settle*ic_k+(1-settle)*up*vdd} v(vdd)={up*vdd}
.ic v(xdut.xcore.x)={settle*ic_x} v(xdut.s)={settle*ic_s} v(xdut.nd)={settle*ic_nd} v(xdut.xcore.nb1)={settle*ic_nb1}

* RUNNING STATE
* Plain Newton from these guesses lands on the running point, where gmin stepping overflows in the resistor
* model. ngspice also starts a uic run from the nodesets, so the transients run with guess=0.
.nodeset v(xdut.xcore.pg)={guess*(vdd-0.6)} v(xdut.xcore.pc)={guess*(vdd-0.69)} v(xdut.xcore.ng)={guess*0.39}
.nodeset v(xdut.xcore.x)={guess*0.3} v(xdut.s)={guess*0.084} v(xdut.vc)={guess*0.75} v(xdut.nd)={guess*0.45}
.nodeset v(xdut.xcore.nb1)={guess*0.29} v(xdut.xcore.j)=0 v(xdut.xcore.k)={guess*vdd}

* Voltage tolerance of 100 uV. With the default 1 uV the extracted core's nodes near 0 V hold slow ramps to
* steps of tens of ns, and one launch took over 12 minutes (36 s with 100 uV). The ratios and t90 moved by
* less than 0.01% and 0.01 us. The largest step is 0.5 us; t90 is interpolated between steps.
.option method=gear vntol=1e-4

.control
* OPERATING CURRENT
* The operating point from the running guesses, then 300 us on from it, read at the end: at ss and -40 C with
* 1.8 V the operating point alone settled on a false point (isnk0 153 nA and isrc0 125 nA against 66.5 nA
* running, make crossings of 2026-12-26), from which a transient falls back to the running current. The
* point's node voltages go into the ic_ parameters, so that the transient starts from that point.
op
let p = v(xdut.xcore.pg)
alterparam ic_pg = $&p
let p = v(xdut.xcore.pc)
alterparam ic_pc = $&p
let p = v(xdut.xcore.ng)
alterparam ic_ng = $&p
let p = v(xdut.vc)
alterparam ic_vc = $&p
let p = v(xdut.xcore.j)
alterparam ic_j = $&p
let p = v(xdut.xcore.k)
alterparam ic_k = $&p
let p = v(xdut.xcore.x)
alterparam ic_x = $&p
let p = v(xdut.s)
alterparam ic_s = $&p
let p = v(xdut.nd)
alterparam ic_nd = $&p
let p = v(xdut.xcore.nb1)
alterparam ic_nb1 = $&p
alterparam settle=1
reset
tran 2u 300u
alterparam settle=0
* Values are carried between analyses in variables, because each analysis starts a new plot.
let i_op = i(Vsnk0)[length(i(Vsnk0)) - 1]
let threshold = 0.9 * i_op
set i_op = "$&i_op"
set threshold = "$&threshold"
let i_op_na = i_op * 1e9
print i_op_na

* ZERO STATE, SUPPLY UP
alterparam guess=0
reset
tran 0.5u 200u uic
let uic_ratio = i(Vsnk0)[length(i(Vsnk0)) - 1] / $i_op
set zero_ratio_min = "$&uic_ratio"
print uic_ratio

* 10 US RAMP
* A core that never reaches the threshold here prints no t90_us, so that its row fails.
alterparam up=0
reset
tran 0.5u 210u
let ramp_10u_ratio = i(Vsnk0)[length(i(Vsnk0)) - 1] / $i_op
print ramp_10u_ratio
let zero_ratio_min = min($zero_ratio_min, ramp_10u_ratio)
print zero_ratio_min
if ramp_10u_ratio ge 0.9
  meas tran t90 when i(Vsnk0)=$threshold cross=last
  let t90_us = t90 * 1e6
  print t90_us
else
  echo "isnk0 never reaches 90% of the operating current on the 10 us ramp"
end
.endc

.end
