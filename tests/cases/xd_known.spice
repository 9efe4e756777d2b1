* Known Xd through the dipole measure

.include ../../benches/measure.spice

* 100 ohm in series with 5 pF between the pins
Rcap xi1 mid1 100
Ccap mid1 xo1 5p
Rgnd1 xo1 0 1
Bcap xo1 xi1 i=1m*sin(2*3.141592653589793*40e6*time)

* 100 ohm in series with 3.2 uH
Rind xi2 mid2 100
Lind mid2 xo2 3.2u
Rgnd2 xo2 0 1
Bind xo2 xi2 i=1m*sin(2*3.141592653589793*40e6*time)

.control
let w = 2*pi*40e6
tran 62.5p 0.6u 0 62.5p
let prod_cap = (v(xi1) - v(xo1)) * cos(w * time)
let prod_ind = (v(xi2) - v(xo2)) * cos(w * time)
meas tran integ_cap integ prod_cap from=0.4u to=0.6u
meas tran integ_ind integ prod_ind from=0.4u to=0.6u
let xd_cap = xd_dipole(integ_cap, 0.2u, 1m)
let xd_ind = xd_dipole(integ_ind, 0.2u, 1m)
let cl_cap = load_cap(xd_cap, w) * 1e12
let rd_shunt = shunt_rd(-50, -500, w * 2p)
echo "xd_capacitive $&xd_cap"
echo "xd_inductive $&xd_ind"
echo "cl_capacitive_pf $&cl_cap"
echo "rd_shunted $&rd_shunt"
.endc
.end
