Ducaro dipole reads for the model

.include $ROOT/benches/ducaro_pins.spice
.include $ROOT/benches/xi_centre.spice

* The model bench sets run_code, run_vctrl and run_im, each with its
* _count, and xi_start in a control block ahead of this one.
.control
set noaskquit
setplot const
let w = 2*pi*40e6
let k = 0
let code = 0
let level = 0
let v_now = 0
let im_now = 0
let swing = 0
let rd_now = 0
let xd_now = 0
let xi_next = xi_start
let vctrl_top = 0
let vpk_start = 0

* Find the top of the VCTRL range with no swing, and the replica level
reset
save xd.vctrl xd.xalc.vrep
op
let vctrl_top = v(xd.vctrl)
let vpk_start = v(xd.xalc.vrep)
echo "model_range: top $&vctrl_top replica $&vpk_start"
alterparam vpk0=$&vpk_start
alterparam rforce=1

* Read swing, Rd and Xd at each code, VCTRL and motional current
while k < run_code_count
  let code = run_code[k]
  foreach bit 0 1 2 3 4
    let level = code_bit(code, $bit)
    alterparam code$bit = $&level
  end
  let v_now = run_vctrl[k]
  let im_now = run_im[k]
  alterparam vforce=$&v_now
  alterparam vctrl0=$&v_now
  alterparam idip=$&im_now
  alterparam xi0=$&xi_next
  reset
  save xi xo
  tran 62.5p 0.6u 0 62.5p
  meas tran xmax max v(xi) from=0.4u to=0.6u
  meas tran xmin min v(xi) from=0.4u to=0.6u
  meas tran xo_centre avg v(xo) from=0.4u to=0.6u
  let in_phase = (v(xi) - v(xo)) * sin(w * time)
  let quadrature = (v(xi) - v(xo)) * cos(w * time)
  meas tran integ_in integ in_phase from=0.4u to=0.6u
  meas tran integ_quad integ quadrature from=0.4u to=0.6u
  let swing = half_swing(xmax, xmin)
  let rd_now = rd_dipole(integ_in, 0.2u, im_now)
  let xd_now = xd_dipole(integ_quad, 0.2u, im_now)
  let xi_next = xo_centre
  echo "model_dipole: code $&code vctrl $&v_now im $&im_now swing $&swing rd $&rd_now xd $&xd_now centre $&xo_centre"
  let k = k + 1
end
.endc
.end
