furrow solve width check: pfet_01v8_lvt at W = 5.5 um, between the fitted widths 5 and 7 um

* The test writes corner.lib beside this deck. The gate and drain sit below
* the grounded source and bulk, as in the fitter's sweep.
.include corner.lib
.temp 27

Vg g 0 0
Egp gp 0 g 0 -1
Vd dp 0 -0.9
Vm dp dm 0
Xm dm gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=5.5 l=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vg -0.4 1.8 0.01
wrdata width.dat i(Vm)
echo "width check done"
.endc

.end
