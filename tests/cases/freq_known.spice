* Known frequency through the xo measure

.include ../../benches/measure.spice

* 200 ppm above 40 MHz, XO in antiphase
Vxi xi 0 sin(0.6 0.3 40.008e6)
Vxo xo 0 sin(0.6 -0.3 40.008e6)

.control
tran 62.5p 3u 0 62.5p
let vdiff = v(xi) - v(xo)
meas tran ta when vdiff=0 rise=1 td=1u
meas tran tb when vdiff=0 rise=80 td=1u
let ppm = offset_ppm(ta, tb, 80, 40e6)
echo "offset_ppm $&ppm"
.endc
.end
