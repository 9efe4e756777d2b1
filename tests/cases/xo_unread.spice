* xo measures on a vector that was never saved

Rload node 0 1k
Vnode node 0 1

.control
op
let w = 2 * pi * 40e6
let corrected = trap_corrected_ppm(raw_offset, w, 250p)
echo "corrected $&corrected"
.endc
.end
