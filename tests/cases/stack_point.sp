furrow outputs stack check: two pfet_01v8_lvt units of W 3 um and L 20 um in series

* The test writes corner.lib beside this deck. The stack of the mirror's unit
* at V_SG = 0.63 V, its V_SD swept across 0.2 to 0.3 V, where its slope
* d ln I_D / d V_SD falls fastest.
.include corner.lib
.temp 27

Vdd vdd 0 1.5
Vg vdd g 0.63
Vd vdd d 0.23
X1 m g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20
X2 d g m vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=20

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc Vd 0.2 0.3 0.005
wrdata stack.dat i(Vd)
echo "stack check done"
.endc

.end
