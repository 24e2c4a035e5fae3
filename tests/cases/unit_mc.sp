m= against repeated units: one mismatch draw per reset

* The test writes corner.lib (an _mm section) beside this deck.
.include corner.lib
.temp 27

* Four units as m=4 on one instance, and four repeated instances, each a diode at 40 nA
I1 0 a 40n
Xa a a 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2 m=4
I2 0 b 40n
Xb0 b b 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xb1 b b 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xb2 b b 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
Xb3 b b 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
setseed 3
let sample = 0
while sample < 200
  reset
  op
  wrdata unit_mc.dat v(a) v(b)
  destroy all
  let sample = sample + 1
end
echo "unit mc done"
.endc

.end
