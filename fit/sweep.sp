furrow fit: drain current sweeps, resistor points and mismatch pairs at one corner

* The fitter writes corner.lib (the kit's models of this corner's _mm
* section, from furrow::kit::header), devices.sp (instances and probe lists) and pairs.sp into the
* run folder.
.include corner.lib
.include devices.sp
.temp 27

* SWEEP SOURCES
* The p-channel devices see the same voltages with the signs turned over.
Vg g 0 0
Vd d 0 0.9
Vb b 0 0
Egp gp 0 g 0 -1
Edp dp 0 d 0 -1
Ebp bp 0 b 0 -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* NOMINAL MODELS
alterparam mc_mm_switch=0
reset

* RESISTORS
op
wrdata res.dat $res_probes
destroy all

* DRAIN CURRENT SWEEPS
set appendwrite
foreach vbulk 0 -0.1 -0.2 -0.3 -0.4 -0.5 -0.6
  alter Vb dc = $vbulk
  dc Vg -0.4 1.8 0.01 Vd 0.05 1.8 0.05
  wrdata sweep.dat $sweep_probes
  destroy all
end

* MISMATCH PAIRS
* The pairs are a circuit of their own, so that the sweeps do not carry
* them. Every reset draws the kit's mismatch again, from a fixed seed.
source pairs.sp
alterparam mc_mm_switch=1
setseed 1
let sample = 0
while sample < 20
  reset
  op
  wrdata pairs.dat $pair_probes
  destroy all
  let sample = sample + 1
end
echo "furrow fit: deck done"
.endc

.end
