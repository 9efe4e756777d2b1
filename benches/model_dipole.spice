Ducaro dipole reads for the model

.include $ROOT/benches/ducaro_pins.spice
.include $ROOT/benches/xi_centre.spice

* Second source for a step in motional current at 0.6 us, ramped over two
* periods like the first, so that a read at a higher current needs 0.3 us
* more instead of a run of its own
.param idip_step=0
Bstep xo xi i={idip_step}*sin(2*pi*fxo*time)*max(0, min(1, (time - 0.6u)*fxo/2))

* The model bench sets run_code, run_vctrl, run_im and run_step, each with
* its _count, xi_start and the VCTRL of that start, vctrl_start, and the
* time step read_step in a control block ahead of this one. A run_step
* above zero raises the current by that share for a second read.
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
let step_now = 0
let stop_now = 0
let im_step = 0
let v_last = vctrl_start

* XI centre per volt of VCTRL, read at tt, to start each read nearer its
* own centre when VCTRL moves between reads
let centre_slope = 0.45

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
  let step_now = run_step[k]
  let stop_now = 0.6u
  if step_now > 0
    let stop_now = 0.9u
  end
  let im_step = im_now * step_now
  let xi_next = xi_next + centre_slope * (v_now - v_last)
  let v_last = v_now
  alterparam vforce=$&v_now
  alterparam vctrl0=$&v_now
  alterparam idip=$&im_now
  alterparam idip_step=$&im_step
  alterparam xi0=$&xi_next
  reset
  save xi xo
  tran $&read_step $&stop_now 0 $&read_step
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

  * Read the raised current over the last 0.2 us
  if step_now > 0
    let im_now = im_now + im_step
    meas tran xmax max v(xi) from=0.7u to=0.9u
    meas tran xmin min v(xi) from=0.7u to=0.9u
    meas tran xo_centre avg v(xo) from=0.7u to=0.9u
    meas tran integ_in integ in_phase from=0.7u to=0.9u
    meas tran integ_quad integ quadrature from=0.7u to=0.9u
    let swing = half_swing(xmax, xmin)
    let rd_now = rd_dipole(integ_in, 0.2u, im_now)
    let xd_now = xd_dipole(integ_quad, 0.2u, im_now)
    echo "model_dipole: code $&code vctrl $&v_now im $&im_now swing $&swing rd $&rd_now xd $&xd_now centre $&xo_centre"
  end
  let k = k + 1
end
.endc
.end
