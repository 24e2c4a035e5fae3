plain core tracking: core current over supply at one corner

* The test writes corner.lib, core.spice and nodeset.sp beside this deck.
.include corner.lib
.include core.spice
.include nodeset.sp

Vdd vdd 0 1.85
Vprobe pgd pg 0
X1 vdd 0 pg pgd plain_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* From the top down, so that every point starts from the running core above it
dc Vdd 1.85 1.15 -0.005
wrdata track.dat i(Vprobe)
echo "tracking bench done"
.endc

.end
