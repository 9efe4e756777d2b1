Ducaro transistor balance for the model

.include $ROOT/benches/ducaro_pins.spice
.include $ROOT/benches/xi_centre.spice

* The model bench sets im_first, gm_guess, im_spread and read_step in a
* control block ahead of this one. VCTRL is held mid-range as in the
* project's bisection, and the sign of the loop current into it tells on
* which side of the balance the swing lies. The first run estimates the
* balance from its swing and loop current, and the second runs at that
* estimate, so that the balance lies between the two or just beyond the
* second. Each run lasts 1 us and reads its last 0.2 us, once the
* transconductor's mirror has mostly settled.
.control
set noaskquit
setplot const
let k = 0
let im_now = im_first
let target_swing = 0
let im_step = 0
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

while k < 2
  alterparam idip=$&im_now
  alterparam xi0=$&xi_next
  reset
  save xi xo vforce#branch
  tran $&read_step 1u 0 $&read_step
  meas tran push_avg avg i(vforce) from=0.8u to=1u
  meas tran xmax max v(xi) from=0.8u to=1u
  meas tran xmin min v(xi) from=0.8u to=1u
  meas tran xo_centre avg v(xo) from=0.8u to=1u
  let in_phase = (v(xi) - v(xo)) * sin(w * time)
  let quadrature = (v(xi) - v(xo)) * cos(w * time)
  meas tran integ_in integ in_phase from=0.8u to=1u
  meas tran integ_quad integ quadrature from=0.8u to=1u
  let swing = half_swing(xmax, xmin)
  let push = push_avg
  let rd_now = rd_dipole(integ_in, 0.2u, im_now)
  let xd_now = xd_dipole(integ_quad, 0.2u, im_now)
  let xi_next = xo_centre
  echo "model_reference: run $&k im $&im_now swing $&swing push $&push rd $&rd_now xd $&xd_now centre $&xo_centre"

  * Scale the current to the estimated balance, but by im_spread at least,
  * so that the two runs' loop currents differ by more than their noise
  let target_swing = swing + push / gm_guess
  let im_step = target_swing / swing - 1
  if abs(im_step) < im_spread
    let im_step = im_spread
    if push < 0
      let im_step = 0 - im_spread
    end
  end
  let im_now = im_now * (1 + im_step)
  let k = k + 1
end
.endc
.end
