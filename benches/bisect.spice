* Ducaro balance bisection

* The bench sets bisect_count and the first bisect_count entries of
* bisect_codes, a vector of two or more because ngspice cannot index a vector
* of one, and reads bisect_ok, bisect_im and bisect_amp after this block. VCTRL is held mid-range, because a free VCTRL runs to
* a rail before its direction can be read, and the sign of the loop current
* into it tells on which side of the balance the swing lies.
.control
setplot const
let bisect_im = vector(length(bisect_codes))
let bisect_amp = vector(length(bisect_codes))
let bisect_index = 0
let bisect_code = 0
let bisect_rest = 0
let bisect_level = 0
let bisect_step = 0
let im_lo = 0
let im_hi = 0
let im_now = 0
let amp_run = 0
let push_run = 0
let seen_up = 0
let seen_down = 0
let bisect_ok = 1
let bisect_vpk = 0
alterparam rforce=1
alterparam vforce=0.45
alterparam vctrl0=0.45

* Start VPK at the replica level and read the loop current after 0.8 us.
* The transconductor's mirror settles over about a microsecond, and a start
* far from balance biases the early loop current by tens of mV of swing.
* Reset first, so that the operating point takes the bench's last alterparam.
reset
op
let bisect_vpk = v(xd.xalc.vrep)
alterparam vpk0=$&bisect_vpk
echo "bisect: VPK starts at the replica level, $&bisect_vpk V"

* Give the save list after every reset, because reset drops it and the run
* would then keep every node.

* Bisect the source amplitude at each code
while (bisect_index < bisect_count) and (bisect_ok > 0)
  let bisect_code = bisect_codes[bisect_index]
  foreach bit 0 1 2 3 4
    let bisect_level = code_bit(bisect_code, $bit)
    alterparam code$bit = $&bisect_level
  end
  let im_lo = 1.0e-3
  let im_hi = 3.0e-3
  let seen_up = 0
  let seen_down = 0
  let bisect_step = 0
  while bisect_step < 6
    let im_now = (im_lo + im_hi) / 2
    alterparam idip=$&im_now
    reset
    save xi xo vdd vforce#branch xd.iref xd.xalc.pb xd.xalc.vpk xd.xalc.vrep xd.xalc.vr9 xd.xalc.cs xd.xalc.cs2
    tran 62.5p 1u 0 62.5p
    meas tran push_avg avg i(vforce) from=0.8u to=1u
    meas tran xmax max v(xi) from=0.8u to=1u
    meas tran xmin min v(xi) from=0.8u to=1u
    meas tran xi_centre avg v(xi) from=0.8u to=1u
    meas tran xo_centre avg v(xo) from=0.8u to=1u
    alterparam xi0=$&xo_centre
    let amp_run = half_swing(xmax, xmin)
    let push_run = push_avg
    echo "bisect: code $&bisect_code, Im $&im_now A, swing $&amp_run V, loop current into VCTRL $&push_run A, XI centre $&xi_centre V"
    if push_run > 0
      let im_lo = im_now
      let seen_up = 1
    else
      let im_hi = im_now
      let seen_down = 1
    end
    let bisect_step = bisect_step + 1
  end

  * No figures when the balance lies outside 1 to 3 mA
  if (seen_up = 0) or (seen_down = 0)
    echo "bisect: code $&bisect_code has no balance between 1 and 3 mA, no figures"
    let bisect_ok = 0
  end
  let bisect_im[bisect_index] = (im_lo + im_hi) / 2
  let bisect_amp[bisect_index] = amp_run * bisect_im[bisect_index] / im_now
  let bisect_index = bisect_index + 1
end
.endc
