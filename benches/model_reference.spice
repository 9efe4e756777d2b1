Ducaro transistor balance for the model

.include $ROOT/benches/ducaro_pins.spice
.include $ROOT/benches/xi_centre.spice

* The model bench sets im_first, gm_guess, im_spread and read_step in a
* control block ahead of this one. VCTRL is held mid-range as in the
* project's bisection, and the sign of the loop current into it tells on
* which side of the balance the swing lies. The first run centres XI and
* estimates the balance from its swing and loop current, and the next two
* runs straddle that estimate.
.control
set noaskquit
setplot const
let k = 0
let im_now = im_first
let im_centre = 0
let target_swing = 0
let stop_now = 0.6u
let from_now = 0.4u
let swing = 0
let push = 0
let rd_now = 0
let xd_now = 0
let xi_next = 0.5
let vpk_start = 0
let w = 2*pi*40e6
alterparam rforce=1
alterparam vforce=0.45
alterparam vctrl0=0.45

* Start VPK at the replica level
reset
op
let vpk_start = v(xd.xalc.vrep)
alterparam vpk0=$&vpk_start

while k < 3
  alterparam idip=$&im_now
  alterparam xi0=$&xi_next
  reset
  save xi xo vforce#branch
  tran $&read_step $&stop_now 0 $&read_step
  meas tran push_avg avg i(vforce) from=$&from_now to=$&stop_now
  meas tran xmax max v(xi) from=$&from_now to=$&stop_now
  meas tran xmin min v(xi) from=$&from_now to=$&stop_now
  meas tran xo_centre avg v(xo) from=$&from_now to=$&stop_now
  let in_phase = (v(xi) - v(xo)) * sin(w * time)
  let quadrature = (v(xi) - v(xo)) * cos(w * time)
  meas tran integ_in integ in_phase from=$&from_now to=$&stop_now
  meas tran integ_quad integ quadrature from=$&from_now to=$&stop_now
  let swing = half_swing(xmax, xmin)
  let push = push_avg
  let rd_now = rd_dipole(integ_in, 0.2u, im_now)
  let xd_now = xd_dipole(integ_quad, 0.2u, im_now)
  let xi_next = xo_centre
  echo "model_reference: run $&k im $&im_now swing $&swing push $&push rd $&rd_now xd $&xd_now centre $&xo_centre"

  * Scale the current to the estimated balance after the first run
  if k = 0
    let target_swing = swing + push / gm_guess
    let im_centre = im_now * target_swing / swing
    let im_now = im_centre * (1 - im_spread)
    let stop_now = 1u
    let from_now = 0.8u
  else
    let im_now = im_centre * (1 + im_spread)
  end
  let k = k + 1
end
.endc
.end
