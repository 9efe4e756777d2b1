* A measure of a vector that does not exist

.include ../../benches/measure.spice
Rload node 0 1k
Vnode node 0 1

.control
op
let ppm = offset_ppm(ta, tb, 80, 40e6)
echo "offset_ppm $&ppm"
.endc
.end
