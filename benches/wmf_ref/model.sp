wmf_ref model: currents, supply current, compliance and start-up of the block or of its Verilog-A model

.param vdd=1.8

* SUPPLY AND LOADS
* Vdd holds its DC value for the sweeps and ramps from 0 in 10 us in a transient. Both output pairs are
* loaded by one source each, so a compliance sweep moves both pins of a pair together.
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vss vss 0 0
Vsrcpin srcpin 0 0.5
Vsrc0 isrc0 srcpin 0
Vsrc1 isrc1 srcpin 0
Vsnkdrop snkdrop 0 0.5
Bsnk snkpin 0 V = max(v(vdd) - v(snkdrop), 0)
Vsnk0 snkpin isnk0 0
Vsnk1 snkpin isnk1 0

* TRIM
* Code 16 on pins that follow vdd, set through the gains
Etrim4 trim4 0 vdd 0 1
Etrim3 trim3 0 vdd 0 0
Etrim2 trim2 0 vdd 0 0
Etrim1 trim1 0 vdd 0 0
Etrim0 trim0 0 vdd 0 0
Xdut vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1 wmf_ref

* RUNNING STATE
* The guesses of dc.sp. The model's run drops these lines, since its view has no such nets.
.nodeset v(xdut.xcore.pg)=0.6 v(xdut.xcore.pc)=0.51 v(xdut.xcore.ng)=0.39 v(xdut.xcore.x)=0.3
.nodeset v(xdut.s)=0.084 v(xdut.vc)=0.75 v(xdut.nd)=0.45 v(xdut.xcore.nb1)=0.29
.nodeset v(xdut.xcore.j)=0.002 v(xdut.xcore.k)=1.2

* TOLERANCES
* As dc.sp for the sweeps. The transients take the tolerances of startup.sp.
.option reltol=1e-5 abstol=1e-15 vntol=1e-9 itl2=200 gmin=1e-13

.control
set wr_singlescale
set wr_vecnames

* CURRENTS AT CODES 16, 31 AND 0
* Each sweep starts where the last one ended, with only the code changed. Down from 1.8 V at code 31, the
* extracted block at sf landed on a false point at 1.2 V with 3.3 uA out, in the runs of 2026-12-26.
dc Vdd 1.8 1.2 -0.05
wrdata dc_16.txt i(Vsrc0) i(Vsrc1) i(Vsnk0) i(Vsnk1) i(Vdd)
alter Etrim3 gain = 1
alter Etrim2 gain = 1
alter Etrim1 gain = 1
alter Etrim0 gain = 1
dc Vdd 1.2 1.8 0.05
wrdata dc_31.txt i(Vsrc0) i(Vsrc1) i(Vsnk0) i(Vsnk1) i(Vdd)
alter Etrim4 gain = 0
alter Etrim3 gain = 0
alter Etrim2 gain = 0
alter Etrim1 gain = 0
alter Etrim0 gain = 0
dc Vdd 1.8 1.2 -0.05
wrdata dc_0.txt i(Vsrc0) i(Vsrc1) i(Vsnk0) i(Vsnk1) i(Vdd)
alter Etrim4 gain = 1

* COMPLIANCE AT CODE 16 AND 1.8 V
* Each pair's pins from 0.5 to 0.1 V off their rail in 20 mV steps. The characterisation runs them from 0.8 V
* to the rail in 10 mV steps, for the output conductance and the knee. At 1.2 V the extracted block at sf
* needed gmin stepping at every point in signoff's compatibility mode, 27 of the 39 s of that corner in
* the runs of 2026-12-26, so compliance is held at 1.8 V alone.
alter Vdd dc = 1.8
if $characterise
  dc Vsrcpin 1.0 1.8 0.01
  wrdata src_1p8.txt v(isrc0) i(Vsrc0) i(Vsrc1)
  dc Vsnkdrop 1.0 1.8 0.01
  wrdata snk_1p8.txt v(isnk0) i(Vsnk0) i(Vsnk1)
else
  dc Vsrcpin 1.3 1.7 0.02
  wrdata src_1p8.txt v(isrc0) i(Vsrc0) i(Vsrc1)
  dc Vsnkdrop 1.3 1.7 0.02
  wrdata snk_1p8.txt v(isnk0) i(Vsnk0) i(Vsnk1)
end

if $characterise
  * TEMPERATURE AT CODE 16 AND 1.5 V
  * Up and down from 27 C. One sweep up from -40 C fell to the zero state at 5 C at sf with res high, in the
  * runs of 2026-12-26.
  alter Vdd dc = 1.5
  dc temp 27 125 14
  wrdata temp_up.txt i(Vsrc0) i(Vsrc1) i(Vsnk0) i(Vsnk1) i(Vdd)
  dc temp 27 -41 -17
  wrdata temp_down.txt i(Vsrc0) i(Vsrc1) i(Vsnk0) i(Vsnk1) i(Vdd)
end

* 10 US RAMPS AT CODE 0
alter Etrim4 gain = 0
option reltol=1e-3 abstol=1e-12 vntol=1e-4 method=gear
alter @Vdd[pwl] = [ 0 0 10u 1.8 ]
tran 0.2u 40u
wrdata ramp_1p8.txt v(vdd) i(Vsnk0)
alter @Vdd[pwl] = [ 0 0 10u 1.2 ]
tran 0.2u 40u
wrdata ramp_1p2.txt v(vdd) i(Vsnk0)

if $characterise
  * 1 MS RAMP AT CODE 0, FOR THE START VOLTAGE
  alter @Vdd[pwl] = [ 0 0 1m 1.8 ]
  tran 2u 1m
  wrdata slow.txt v(vdd) i(Vsnk0)
end
rusage time
.endc

.end
