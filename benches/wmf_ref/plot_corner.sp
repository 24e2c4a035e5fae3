wmf_ref datasheet curves at one corner: outputs over supply, code and temperature, and the start-up on a ramp and after a dip

* tools/datasheet.py runs this deck in a folder of its own, beside the run's header.spice (models of the
* corner) and cells.spice (the extracted block), and writes plot.spice with the codes and the parts to run.
.include header.spice
.include cells.spice
.include plot.spice

.param guess=1
.param top=1.2

* SUPPLY AND LOADS
* dc and op use the DC value. The transient ramps from 0 to top in 10 us, holds 190 us, falls in 1 us to
* 0.2 V, holds 100 us and comes back on a 10 us ramp at 301 us.
Vdd vdd 0 DC {top} PWL(0 0 10u {top} 200u {top} 201u 0.2 301u 0.2 311u {top})
Vss vss 0 0
Vsrc0 isrc0 0 0.5
Vsrc1 isrc1 0 0.5
Bsnk snkref 0 V = max(v(vdd) - 0.5, 0)
Vsnk0 snkref isnk0 0
Vsnk1 snkref isnk1 0

* TRIM
* Pins follow vdd through the gains, code 0 until the control lines set one.
Etrim4 trim4 0 vdd 0 0
Etrim3 trim3 0 vdd 0 0
Etrim2 trim2 0 vdd 0 0
Etrim1 trim1 0 vdd 0 0
Etrim0 trim0 0 vdd 0 0
Xdut vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1 wmf_ref

* RUNNING STATE
* The guesses of the dc bench, on the net names of the extracted block. The transient runs with guess=0.
.nodeset v(xdut.xcore_pg)={guess*0.6} v(xdut.xcore_pc)={guess*0.51} v(xdut.xcore_ng)={guess*0.39}
.nodeset v(xdut.xcore_x)={guess*0.3} v(xdut.s)={guess*0.084} v(xdut.vc)={guess*0.75} v(xdut.nd)={guess*0.45}
.nodeset v(xdut.xcore_nb1)={guess*0.29} v(xdut.xcore_j)={guess*0.002} v(xdut.xcore_k)={guess*1.2}

* TOLERANCES
* Those of the dc bench for the DC parts. The transient takes the startup bench's.
.option reltol=1e-5 abstol=1e-15 vntol=1e-9 itl2=200 gmin=1e-13

.control
* SUPPLY SWEEP
if do_supply eq 1
  let code = code_supply
  let gain4 = floor(code / 16) - 2 * floor(code / 32)
  let gain3 = floor(code / 8) - 2 * floor(code / 16)
  let gain2 = floor(code / 4) - 2 * floor(code / 8)
  let gain1 = floor(code / 2) - 2 * floor(code / 4)
  let gain0 = code - 2 * floor(code / 2)
  alter Etrim4 gain = $&gain4
  alter Etrim3 gain = $&gain3
  alter Etrim2 gain = $&gain2
  alter Etrim1 gain = $&gain1
  alter Etrim0 gain = $&gain0
  dc Vdd 1.8 1.2 -0.01
  wrdata supply.txt i(Vsrc0) i(Vsrc1) i(Vsnk0) i(Vsnk1) i(Vdd)
  echo "plot_done supply"
end

* CODES AT 1.5 V
* Each operating point starts a new plot, so every point is echoed as it comes.
if do_codes eq 1
  alter Vdd dc = 1.5
  set code = 0
  repeat 32
    let code = $code
    let gain4 = floor(code / 16) - 2 * floor(code / 32)
    let gain3 = floor(code / 8) - 2 * floor(code / 16)
    let gain2 = floor(code / 4) - 2 * floor(code / 8)
    let gain1 = floor(code / 2) - 2 * floor(code / 4)
    let gain0 = code - 2 * floor(code / 2)
    alter Etrim4 gain = $&gain4
    alter Etrim3 gain = $&gain3
    alter Etrim2 gain = $&gain2
    alter Etrim1 gain = $&gain1
    alter Etrim0 gain = $&gain0
    op
    let src0 = i(Vsrc0)
    let src1 = i(Vsrc1)
    let snk0 = i(Vsnk0)
    let snk1 = i(Vsnk1)
    echo "plot_code $code $&src0 $&src1 $&snk0 $&snk1"
    let code = $code + 1
    set code = "$&code"
    destroy
  end
  echo "plot_done codes"
end

* TEMPERATURE AT 1.5 V
if do_temperature eq 1
  alter Vdd dc = 1.5
  let code = code_temperature
  let gain4 = floor(code / 16) - 2 * floor(code / 32)
  let gain3 = floor(code / 8) - 2 * floor(code / 16)
  let gain2 = floor(code / 4) - 2 * floor(code / 8)
  let gain1 = floor(code / 2) - 2 * floor(code / 4)
  let gain0 = code - 2 * floor(code / 2)
  alter Etrim4 gain = $&gain4
  alter Etrim3 gain = $&gain3
  alter Etrim2 gain = $&gain2
  alter Etrim1 gain = $&gain1
  alter Etrim0 gain = $&gain0
  foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 27 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
    option temp = $celsius
    op
    let src0 = i(Vsrc0)
    let src1 = i(Vsrc1)
    let snk0 = i(Vsnk0)
    let snk1 = i(Vsnk1)
    echo "plot_temperature $celsius $&src0 $&src1 $&snk0 $&snk1"
    destroy
  end
  echo "plot_done temperature"
end

* START-UP AT CODE 0
* reset brings back the deck's code 0, 27 C and tolerances, which the transient then loosens as the startup
* bench does. Its steps are the startup bench's too (0.5 us at most): with 0.2 us steps the curve's t90 at fs
* and 1.2 V came out 0.12 us later than the sign-off run of 17:49 on 2026-12-26 printed.
if do_startup eq 1
  alterparam guess=0
  alterparam top=$&startup_vdd
  reset
  option method=gear reltol=1e-3 abstol=1e-12 vntol=1e-4 gmin=1e-12
  tran 0.5u 511u 0 0.5u
  wrdata startup.txt v(vdd) i(Vsnk0)
  echo "plot_done startup"
end
.endc

.end
