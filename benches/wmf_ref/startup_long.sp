wmf_ref startup_long: no second state, slow ramps, a start from half-charged gates and every supply dip, at code 0

.param vdd=1.8
.param up=1
.param ramp=10u
.param chain=0
.param guess=1
.param held=0
.param v_ng0=0
.param v_k0=0

* DIP CHAIN
* Up on the 10 us ramp, then nine dips, each falling in 1 us to its level, held there, and back on a 10 us
* ramp. The next dip starts t_gap after a return ramp starts. With chain=0 the supply stays at vdd after the
* ramp.
.param t_fall=1u t_rise=10u t_gap=80u
.param s1=200u l1=0   h1=10u  r1={s1+t_fall+h1}
.param s2={r1+t_gap} l2=0.2 h2=10u  r2={s2+t_fall+h2}
.param s3={r2+t_gap} l3=0.4 h3=10u  r3={s3+t_fall+h3}
.param s4={r3+t_gap} l4=0.6 h4=10u  r4={s4+t_fall+h4}
.param s5={r4+t_gap} l5=0   h5=100u r5={s5+t_fall+h5}
.param s6={r5+t_gap} l6=0.2 h6=100u r6={s6+t_fall+h6}
.param s7={r6+t_gap} l7=0.4 h7=100u r7={s7+t_fall+h7}
.param s8={r7+t_gap} l8=0.6 h8=100u r8={s8+t_fall+h8}
.param s9={r8+t_gap} l9=0.2 h9=1m   r9={s9+t_fall+h9}
.param t_chain={r9+t_gap}
.csparam r1={r1}
.csparam r2={r2}
.csparam r3={r3}
.csparam r4={r4}
.csparam r5={r5}
.csparam r6={r6}
.csparam r7={r7}
.csparam r8={r8}
.csparam r9={r9}
.csparam t_gap={t_gap}
.csparam t_chain={t_chain}
.func drop(l) {chain * (l - vdd)}

* SUPPLY AND LOADS
* With up=0 the supply ramps from 0 over ramp seconds, with up=1 it is already at vdd. The dips ride on the
* ramp's source in a source of their own, so that both keep their times in order.
Vramp ramped 0 PWL(0 {up*vdd} {ramp} {vdd})
Vdd vdd ramped PWL(0 0
+ {s1} 0 {s1+t_fall} {drop(l1)} {r1} {drop(l1)} {r1+t_rise} 0
+ {s2} 0 {s2+t_fall} {drop(l2)} {r2} {drop(l2)} {r2+t_rise} 0
+ {s3} 0 {s3+t_fall} {drop(l3)} {r3} {drop(l3)} {r3+t_rise} 0
+ {s4} 0 {s4+t_fall} {drop(l4)} {r4} {drop(l4)} {r4+t_rise} 0
+ {s5} 0 {s5+t_fall} {drop(l5)} {r5} {drop(l5)} {r5+t_rise} 0
+ {s6} 0 {s6+t_fall} {drop(l6)} {r6} {drop(l6)} {r6+t_rise} 0
+ {s7} 0 {s7+t_fall} {drop(l7)} {r7} {drop(l7)} {r7+t_rise} 0
+ {s8} 0 {s8+t_fall} {drop(l8)} {r8} {drop(l8)} {r8+t_rise} 0
+ {s9} 0 {s9+t_fall} {drop(l9)} {r9} {drop(l9)} {r9+t_rise} 0)
Vss vss 0 0
Vsrc0 isrc0 0 0.5
Vsrc1 isrc1 0 0.5
Bsnk snkref 0 V = max(v(vdd) - 0.5, 0)
Vsnk0 snkref isnk0 0
Vsnk1 snkref isnk1 0

* CODE 0
Xdut vdd vss vss vss vss vss vss isrc0 isrc1 isnk0 isnk1 wmf_ref

* HALF-CHARGED GATES, LATCH RELEASED
* The state that a dip leaves: the supply back up, the pfet gates at vdd and the latch released, but ng still
* holding the charge that M1 drains only at the nA level through the dip (0.27 to 0.30 V after 100 us at 0.2
* V in the runs of DR15, so v_ng0 = 0.3 V). k starts at v_k0 = 0.3 V: through a dip PK conducts backwards and
* leaves k near the dip's level (-0.06 to 0.32 V at the end of the 0.2 V dips of the chain at 1.8 V, on the schematic at
* ss, sf and ff). Only the uic runs start from these .ic values; every other run starts at vdd 0, where they hold
* anyway.
*
* LATCH SET, THEN LET GO
* With held=1 the uic run starts with the start-up latch set (j at vdd, k and pg at 0, as the injectors pull
* them) and the core's other nodes at the running guesses below, and the latch is then left alone: a second
* stable state would keep it set. Until 2026-12-26 this was an operating point from the same guesses, which at
* ss with res low and 1.8 V (sign-off run of 17:04) spent 14 minutes in gmin and source stepping and failed.
*
* OPERATING POINT
* With settle=1 the nodes start from the operating point, whose values the control lines below set into the
* ic_ parameters.
.param settle=0 ic_pg=0 ic_pc=0 ic_ng=0 ic_vc=0 ic_j=0 ic_k=0 ic_x=0 ic_s=0 ic_nd=0 ic_nb1=0
.ic v(xdut.xcore.pg)={settle*ic_pg+(1-settle)*up*vdd*(1-held)} v(xdut.xcore.pc)={settle*ic_pc+(1-settle)*(up*vdd-held*0.69)}
.ic v(xdut.xcore.ng)={settle*ic_ng+(1-settle)*(v_ng0+held*0.39)} v(xdut.vc)={settle*ic_vc+(1-settle)*held*0.75}
.ic v(xdut.xcore.j)={settle*ic_j+(1-settle)*held*vdd} v(xdut.xcore.k)={settle*ic_k+(1-settle)*v_k0} v(vdd)={up*vdd}
.ic v(xdut.xcore.x)={settle*ic_x+(1-settle)*held*0.3} v(xdut.s)={settle*ic_s+(1-settle)*held*0.084}
.ic v(xdut.nd)={settle*ic_nd+(1-settle)*held*0.45} v(xdut.xcore.nb1)={settle*ic_nb1+(1-settle)*held*0.29}

* RUNNING STATE
* As in the startup bench.
.nodeset v(xdut.xcore.pg)={guess*(vdd-0.6)} v(xdut.xcore.pc)={guess*(vdd-0.69)} v(xdut.xcore.ng)={guess*0.39}
.nodeset v(xdut.xcore.x)={guess*0.3} v(xdut.s)={guess*0.084} v(xdut.vc)={guess*0.75} v(xdut.nd)={guess*0.45}
.nodeset v(xdut.xcore.nb1)={guess*0.29} v(xdut.xcore.j)=0 v(xdut.xcore.k)={guess*vdd}

* Voltage tolerance of 100 uV, as in the startup bench.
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
let i_op = i(Vsnk0)[length(i(Vsnk0)) - 1]
let threshold = 0.9 * i_op
set i_op = "$&i_op"
set threshold = "$&threshold"
let i_op_na = i_op * 1e9
print i_op_na

* START-UP SET, THEN LET GO
* Read 200 us in.
alterparam held=1
reset
tran 0.5u 200u uic
let held_ratio = i(Vsnk0)[length(i(Vsnk0)) - 1] / $i_op
let held_j_v = v(xdut.xcore.j)[length(i(Vsnk0)) - 1]
print held_ratio held_j_v
alterparam held=0

* HALF-CHARGED GATES, SUPPLY UP
* Timed from 0 as a return is, and read 50 us in. A core still below the threshold 80 us in prints no t90.
alterparam guess=0
alterparam v_ng0=0.3
alterparam v_k0=0.3
reset
tran 0.5u 80u uic
meas tran half_end find i(Vsnk0) at=80u
meas tran half_50u find i(Vsnk0) at=50u
let half_ratio = half_50u / $i_op
print half_ratio
set zero_ratio_min = "$&half_ratio"
let below = i(Vsnk0) lt $threshold
let points = vector(length(time))
let last = vecmax(below * points)
let crossing = time[last]
if last lt length(time) - 1
  let rise = i(Vsnk0)[last + 1] - i(Vsnk0)[last]
  if rise gt 0
    let crossing = time[last] + ($threshold - i(Vsnk0)[last]) / rise * (time[last + 1] - time[last])
  end
end
let half_t90_us = crossing * 1e6
set t90_max = "$&half_t90_us"
set never_back = 0
if half_end ge $threshold
  print half_t90_us
else
  set never_back = 1
  echo "isnk0 is below 90% of the operating current 80 us after the start from half-charged gates"
end
alterparam v_ng0=0
alterparam v_k0=0

* SLOW RAMPS
* Each read 200 us after the ramp ends. The largest steps are 1 us on the 1 ms ramp and 2 us on the 10 ms
* ramp: with 5 us on the 10 ms ramp the stand-in whose kick stops 1 us after it starts stayed parked (bench test
* long-once), so these were not made coarser.
alterparam up=0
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

* DIPS
* Each return is timed from the start of its ramp to the last time isnk0 is below 90% of the operating current
* before the next dip, interpolated between the two time points around it, and read 50 us after its ramp
* starts. A return still below the threshold when the next dip starts prints no t90.
alterparam ramp=10u
alterparam chain=1
reset
tran 1u $&t_chain 0 1u
compose returns values $&r1 $&r2 $&r3 $&r4 $&r5 $&r6 $&r7 $&r8 $&r9
let points = vector(length(time))
let k = 0
foreach name dip_0v0_10u dip_0v2_10u dip_0v4_10u dip_0v6_10u dip_0v0_100u dip_0v2_100u dip_0v4_100u dip_0v6_100u dip_0v2_1m
  let start = returns[k]
  let read = start + 50u
  let window_end = start + t_gap
  meas tran {$name}_50u find i(Vsnk0) at=$&read
  meas tran {$name}_end find i(Vsnk0) at=$&window_end
  let {$name}_ratio = {$name}_50u / $i_op
  print {$name}_ratio
  let zero_ratio_min = min($zero_ratio_min, {$name}_ratio)
  set zero_ratio_min = "$&zero_ratio_min"
  let below = (time ge start) * (time le window_end) * (i(Vsnk0) lt $threshold)
  let last = vecmax(below * points)
  let crossing = time[last]
  if last lt length(time) - 1
    let rise = i(Vsnk0)[last + 1] - i(Vsnk0)[last]
    if rise gt 0
      let crossing = time[last] + ($threshold - i(Vsnk0)[last]) / rise * (time[last + 1] - time[last])
    end
  end
  let {$name}_t90_us = max(crossing - start, 0) * 1e6
  let t90_max = max($t90_max, {$name}_t90_us)
  set t90_max = "$&t90_max"
  let end_value = {$name}_end
  if end_value ge $threshold
    print {$name}_t90_us
  else
    set never_back = 1
    echo "isnk0 is below 90% of the operating current when the dip after $name starts"
  end
  let k = k + 1
end

print zero_ratio_min
if $never_back eq 0
  let t90_us = $t90_max
  print t90_us
end
.endc

.end
