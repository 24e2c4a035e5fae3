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
.nodeset v(xdut.xcore.j)=0.002 v(xdut.xcore.k)=1.2

* TOLERANCES
* S comes from 10 mV differences, so the default reltol of 1e-3 alone can read as an S of 0.05. The tighter
* tolerance needs more Newton steps at some points of the sweep, hence itl2.
.option reltol=1e-5 abstol=1e-15 vntol=1e-9 itl2=200 gmin=1e-13

.control
* SETTLED SWEEP
* The sweep runs down from 1.8 V: up from 1.2 V, a core with no nonzero root (the design of the fault
* m_equals_m_prime) at fs with res low stopped on an overflow in the resistor model. Cold, most points of the sweep need gmin stepping, and where that fails
* ngspice can keep a point that solved no circuit of ours (DR18: at ss and sf at -40 C one point near 1.3 V read
* 4.2 uA with s at -0.62 V, between points of 99 nA). So every sweep is checked: no step of 10 mV may move the
* mean of the four outputs by 2% of the sweep's largest (an S of 0.1 moves it by 0.08%), and s may not fall
* below -1 mV. A sweep that fails the check is run again with the default gmin, which settled both cold
* corners, and then with the lower gmin and more Newton steps. If none settles, the run stops with an error
* and prints no figure.
* The lower gmin is the first choice because on the extracted block at sf, 27 C, the default one let gmin
* stepping settle on a false point once.
set attempt = 0
set settled = 0
while $attempt lt 3
  if $attempt eq 1
    option gmin=1e-12
  end
  if $attempt eq 2
    option gmin=1e-13 itl2=1000
  end
  dc Vdd 1.8 1.2 -0.01
  let src0 = i(Vsrc0)
  let src1 = i(Vsrc1)
  let snk0 = i(Vsnk0)
  let snk1 = i(Vsnk1)
  let mean = (src0 + src1 + snk0 + snk1) / 4
  let scale = max(vecmax(abs(mean)), 1e-12)
  let count = length(mean)
  let jump = vecmax(abs(mean[1,count-1] - mean[0,count-2])) / scale
  let s_low = vecmin(v(xdut.s))
  if jump lt 0.02
    if s_low gt -1e-3
      set settled = 1
    end
  end
  if $settled eq 1
    break
  end
  echo "dc sweep $attempt not settled: a step of $&jump of the largest current, s down to $&s_low V"
  let next = $attempt + 1
  set attempt = "$&next"
end
if $settled eq 0
  echo "error: the dc sweep settled at no setting"
  quit 1
end
let sweep_attempts = $attempt + 1
print sweep_attempts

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
