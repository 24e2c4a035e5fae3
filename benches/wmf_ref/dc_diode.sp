wmf_ref dc_diode: output currents into diode loads over 1.2 to 1.8 V at code 16, or at the code that furrow calibrate picks

.param vdd=1.8

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* DIODE LOADS
* Each isnk pin is loaded by a pfet diode from a source of its own that follows vdd, and each isrc pin by an
* nfet diode, so the outputs sit where a real load puts them (about vdd - 0.64 V for a sink at sf).
Eload load 0 vdd 0 1
XPL0 isnk0 isnk0 lsnk0 load sky130_fd_pr__pfet_01v8_lvt w=2 l=4
XPL1 isnk1 isnk1 lsnk1 load sky130_fd_pr__pfet_01v8_lvt w=2 l=4
Vsnk0 load lsnk0 0
Vsnk1 load lsnk1 0
XNL0 isrc0 isrc0 lsrc0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XNL1 isrc1 isrc1 lsrc1 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Vsrc0 lsrc0 0 0
Vsrc1 lsrc1 0 0

* TRIM
* Code 16 on pins that follow vdd. furrow calibrate sets the code through the gains.
Etrim4 trim4 0 vdd 0 1
Etrim3 trim3 0 vdd 0 0
Etrim2 trim2 0 vdd 0 0
Etrim1 trim1 0 vdd 0 0
Etrim0 trim0 0 vdd 0 0
Xdut vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1 wmf_ref

* RUNNING STATE
* Guesses at 1.2 V, the first point of the sweep.
.nodeset v(xdut.xcore.pg)=0.6 v(xdut.xcore.pc)=0.51 v(xdut.xcore.ng)=0.39 v(xdut.xcore.x)=0.3
.nodeset v(xdut.s)=0.084 v(xdut.vc)=0.75 v(xdut.nd)=0.45 v(xdut.xcore.nb1)=0.29
.nodeset v(xdut.xcore.j)=0.002 v(xdut.xcore.k)=1.2 v(isnk0)=0.6 v(isnk1)=0.6 v(isrc0)=0.42 v(isrc1)=0.42

* TOLERANCES
* S comes from 10 mV differences, so the default reltol of 1e-3 alone can read as an S of 0.05. The tighter
* tolerance needs more Newton steps at some points of the sweep, hence itl2.
* gmin is a tenth of the default: on the extracted block at sf, Newton failed at one step of the sweep with a
* singular matrix in the resistor model, and gmin stepping settled on a false point with s at -0.8 V and 3.3 uA
* out. The output rows fail on such a point.
.option reltol=1e-5 abstol=1e-15 vntol=1e-9 itl2=200 gmin=1e-13

.control
* SETTLED SWEEP
* Checked and run again at other settings as in the dc bench (DR18): no step of 10 mV may move the mean of
* the four outputs by 2% of the sweep's largest, and s may not fall below -1 mV.
set attempt = 0
set settled = 0
while $attempt lt 3
  if $attempt eq 1
    option gmin=1e-12
  end
  if $attempt eq 2
    option gmin=1e-13 itl2=1000
  end
  dc Vdd 1.2 1.8 0.01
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

let low = min(min(vecmin(src0), vecmin(src1)), min(vecmin(snk0), vecmin(snk1)))
let high = max(max(vecmax(src0), vecmax(src1)), max(vecmax(snk0), vecmax(snk1)))

* SENSITIVITY
let supply = v(vdd)
let s_src0 = vecmax(abs(supply / src0 * deriv(src0)))
let s_src1 = vecmax(abs(supply / src1 * deriv(src1)))
let s_snk0 = vecmax(abs(supply / snk0 * deriv(snk0)))
let s_snk1 = vecmax(abs(supply / snk1 * deriv(snk1)))
let s_max = max(max(s_src0, s_src1), max(s_snk0, s_snk1))

* PIN VOLTAGES AT 1.2 V
let v_snk_low = v(isnk0)[0]
let v_src_low = v(isrc0)[0]

let i_out_min_na = low * 1e9
let i_out_max_na = high * 1e9
print i_out_min_na i_out_max_na s_max v_snk_low v_src_low
.endc

.end
