wmf_ref tempco: isnk0 from -40 to 125 C at 1.5 V, at code 16 or the code that furrow calibrate picks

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
* Guesses at 1.5 V, the operating point at sf and 27 C. A dc temp sweep restarts every point from zeros, where
* gmin stepping fails in the resistor model, so each temperature gets an operating point of its own from these
* guesses.
.nodeset v(xdut.xcore.pg)=0.74 v(xdut.xcore.pc)=0.66 v(xdut.xcore.ng)=0.40 v(xdut.xcore.x)=0.28
.nodeset v(xdut.s)=0.089 v(xdut.vc)=0.70 v(xdut.nd)=0.44 v(xdut.xcore.nb1)=0.26
.nodeset v(xdut.xcore.j)=0.0014 v(xdut.xcore.k)=1.5

* TOLERANCES
* As in the dc bench. With the defaults, the first operating point at sf and 1.5 V, where furrow calibrate
* measures I(16), failed Newton from these guesses and overflowed in the resistor model under gmin stepping.
.option reltol=1e-5 abstol=1e-15 vntol=1e-9 itl2=200

.control
alter Vdd dc = 1.5

* TEMPERATURE STEPS
* Each operating point starts a new plot, so the extremes are carried in variables.
set first = 1
foreach celsius -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp = $celsius
  op
  let current = i(Vsnk0)
  if $first eq 1
    set low = "$&current"
    set high = "$&current"
    set cold = "$&current"
    set first = 0
  end
  if current lt $low
    set low = "$&current"
  end
  if current gt $high
    set high = "$&current"
  end
  if $celsius eq 25
    set room = "$&current"
  end
  set hot = "$&current"
  destroy
end

* BOX TEMPCO
* Spread over the range, against the current at 25 C, the nearest step to the 27 C trim point.
let ppm_per_c = ($high - $low) / $room / 165 * 1e6
let i_cold_na = $cold * 1e9
let i_hot_na = $hot * 1e9
print ppm_per_c i_cold_na i_hot_na
.endc

.end
