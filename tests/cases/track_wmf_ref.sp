wmf_ref tracking: output isrc0 over supply at code 16 and one corner

* The test writes corner.lib and cells.sp (the four netlists) beside this deck.
.include corner.lib
.include cells.sp

Vdd vdd 0 1.15
Vss vss 0 0
Vsrc0 isrc0 0 0.5
Vsrc1 isrc1 0 0.5
Esnk snkref 0 vdd 0 1
Vsnk0 snkref isnk0 0.5
Vsnk1 snkref isnk1 0.5

* Code 16
Xdut vdd vss vdd vss vss vss vss isrc0 isrc1 isnk0 isnk1 wmf_ref

* Guesses near 1.2 V, as in the dc bench
.nodeset v(xdut.xcore.pg)=0.6 v(xdut.xcore.pc)=0.51 v(xdut.xcore.ng)=0.39 v(xdut.xcore.x)=0.3
.nodeset v(xdut.s)=0.084 v(xdut.vc)=0.75 v(xdut.nd)=0.45 v(xdut.xcore.nb1)=0.29
.nodeset v(xdut.xcore.j)=0 v(xdut.xcore.k)=1.2
.option reltol=1e-5 abstol=1e-15 vntol=1e-9 itl2=200

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Swept down from 1.85 V. Swept up, the first point at sf landed on a false solution with s at -0.79 V and
* isrc0 at 2.9 uA, where the operating point alone found 99 nA.
dc Vdd 1.85 1.15 -0.005
let iout = i(Vsrc0)
wrdata track.dat iout
echo "wmf_ref tracking bench done"
.endc

.end
