furrow fit point checks: a second simulation of fitted figures

* The test writes corner.lib beside this deck.
.include corner.lib
.temp 27

Vg g 0 0
Vd d 0 0.9
Vb b 0 0
Vm d dm 0
Xm dm g 0 b sky130_fd_pr__nfet_01v8_lvt w=5 l=8
Vs sd 0 0.005
Xs sd g 0 b sky130_fd_pr__nfet_01v8 w=8 l=0.15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* THRESHOLD, SLOPE AND SWITCH AT V_SB = 0
dc Vg -0.4 1.8 0.001
wrdata vsb0.dat i(Vm) i(Vs)
destroy all

* BODY EFFECT
alter Vb dc = -0.1
dc Vg -0.4 1.8 0.001
wrdata vsb1.dat i(Vm) i(Vs)
destroy all
alter Vb dc = 0

* BETWEEN THE V_SB GRID VALUES AND OFF THE TABLE'S V_DS LIST
alter Vb dc = -0.05
alter Vd dc = 0.5
dc Vg -0.4 1.8 0.001
wrdata between.dat i(Vm) i(Vs)
destroy all
alter Vb dc = 0

* OUTPUT CONDUCTANCE AROUND V_DS = 1.05 V
alter Vd dc = 1.04
dc Vg -0.4 1.8 0.001
wrdata vds104.dat i(Vm) i(Vs)
destroy all
alter Vd dc = 1.06
dc Vg -0.4 1.8 0.001
wrdata vds106.dat i(Vm) i(Vs)
echo "fit point checks done"
.endc

.end
