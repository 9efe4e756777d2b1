* Known Rd through the dipole measure

.include ../../benches/measure.spice

* 100 ohm in series with 5 pF between the pins
Rpos xi1 mid1 100
Cpos mid1 xo1 5p
Rgnd1 xo1 0 1
Bpos xo1 xi1 i=1m*sin(2*3.141592653589793*40e6*time)

* -100 ohm in series with 5 pF, by a current-controlled source
Hneg xi2 mid2 Vsense -100
Vsense mid2 mid3 0
Cneg mid3 xo2 5p
Rgnd2 xo2 0 1
Bneg xo2 xi2 i=1m*sin(2*3.141592653589793*40e6*time)

.control
let w = 2*pi*40e6
tran 62.5p 0.6u 0 62.5p
let prod_pos = (v(xi1) - v(xo1)) * sin(w * time)
let prod_neg = (v(xi2) - v(xo2)) * sin(w * time)
meas tran integ_pos integ prod_pos from=0.4u to=0.6u
meas tran integ_neg integ prod_neg from=0.4u to=0.6u
let rd_pos = rd_dipole(integ_pos, 0.2u, 1m)
let rd_neg = rd_dipole(integ_neg, 0.2u, 1m)
echo "rd_positive $&rd_pos"
echo "rd_negative $&rd_neg"
.endc
.end
