wmf_ref trim: isnk0 at every code at 1.5 V

.param vdd=1.8

* SUPPLY AND LOADS
Vdd vdd 0 {vdd}
Vss vss 0 0
Vsrc0 isrc0 0 0.5
Vsrc1 isrc1 0 0.5
Esnk snkref 0 vdd 0 1
Vsnk0 snkref isnk0 0.5
Vsnk1 snkref isnk1 0.5

* TRIM PINS
Vtrim4 trim4 0 0
Vtrim3 trim3 0 0
Vtrim2 trim2 0 0
Vtrim1 trim1 0 0
Vtrim0 trim0 0 0

Xdut vdd vss trim4 trim3 trim2 trim1 trim0 isrc0 isrc1 isnk0 isnk1 wmf_ref

* RUNNING STATE
.nodeset v(xdut.xcore.pg)=0.9 v(xdut.xcore.pc)=0.81 v(xdut.xcore.ng)=0.39 v(xdut.xcore.x)=0.3
.nodeset v(xdut.s)=0.084 v(xdut.vc)=0.75 v(xdut.nd)=0.45 v(xdut.xcore.nb1)=0.29
.nodeset v(xdut.xcore.j)=0.002 v(xdut.xcore.k)=1.5

.control
alter Vdd dc = 1.5

* CODES
* Each operating point starts a new plot, so results are carried in variables.
set code = 0
set previous = 0
set step_min = 1e9
set step_max = -1e9
repeat 32
  let code = $code
  let bit4 = floor(code / 16)
  let bit3 = floor((code - 16 * bit4) / 8)
  let bit2 = floor((code - 16 * bit4 - 8 * bit3) / 4)
  let bit1 = floor((code - 16 * bit4 - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = code - 16 * bit4 - 8 * bit3 - 4 * bit2 - 2 * bit1
  let level4 = 1.5 * bit4
  let level3 = 1.5 * bit3
  let level2 = 1.5 * bit2
  let level1 = 1.5 * bit1
  let level0 = 1.5 * bit0
  alter Vtrim4 dc = $&level4
  alter Vtrim3 dc = $&level3
  alter Vtrim2 dc = $&level2
  alter Vtrim1 dc = $&level1
  alter Vtrim0 dc = $&level0
  op
  let current = i(Vsnk0)
  if code eq 0
    set first = "$&current"
  end
  if code eq 16
    set centre = "$&current"
  end
  if code eq 31
    set last = "$&current"
  end
  if code gt 0
    let step = (current / $previous - 1) * 100
    if step lt $step_min
      set step_min = "$&step"
    end
    if step gt $step_max
      set step_max = "$&step"
    end
  end
  set previous = "$&current"
  let code = code + 1
  set code = "$&code"
  destroy
end

let trim_ratio_low = $first / $centre
let trim_ratio_high = $last / $centre
let trim_step_min_pct = $step_min
let trim_step_max_pct = $step_max
print trim_ratio_low trim_ratio_high trim_step_min_pct trim_step_max_pct
.endc

.end
