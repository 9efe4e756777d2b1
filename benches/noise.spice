Ducaro pin noise at the balance bias

.include $ROOT/benches/ducaro_pins.spice
.include $ROOT/benches/xi_centre.spice

* Probe current across the pins for .noise, no DC
Iprobe xo xi dc 0 ac 1

.control
set noaskquit
let w = 2*pi*40e6
let bisect_count = 1
let bisect_codes = vector(2)
let bisect_codes[0] = 16
let c0_bench = 2p
let vctrl_hold = 0.45
foreach name im_bal amp_bal integ_sin integ_cos rd_bal xd_bal load_bal_pf
  let $name = 0
end
foreach name r_small x_small load_small_pf e_pins e_pins_min e_pins_max e_xo e_xo_min e_xo_max
  let $name = 0
end
.endc

.include $ROOT/benches/bisect.spice

.control
if bisect_ok = 0
  quit 1
end
let im_bal = bisect_im[0]
let amp_bal = bisect_amp[0]
echo "noise: balance swing $&amp_bal V at Im $&im_bal A, code 16, VCTRL held at $&vctrl_hold V"

* Read the running load from the last bisection run
let vprod_sin = (v(xi) - v(xo)) * sin(w * time)
let vprod_cos = (v(xi) - v(xo)) * cos(w * time)
let integ_sin = 0
let integ_cos = 0
meas tran integ_sin integ vprod_sin from=$&read_start to=$&read_end
meas tran integ_cos integ vprod_cos from=$&read_start to=$&read_end
if integ_cos = 0
  echo "noise: no load reading in the last bisection run, no figures"
  quit 1
end
let rd_bal = rd_dipole(integ_sin, 0.2u, im_now)
let xd_bal = xd_dipole(integ_cos, 0.2u, im_now)
let load_bal_pf = 1e12 * (1 / (w * abs(xd_bal)) - c0_bench)
echo "noise: at balance the pins and C0 present Rd $&rd_bal ohm and Xd $&xd_bal ohm, a running load of $&load_bal_pf pF besides C0"

* Bias with no swing, VCTRL held, motional branch open
* The operating point stands for the regulated bias, because .noise is
* small-signal and ngspice's devices are silent in a transient.
alterparam idip = 0
alterparam rforce = 1
alterparam vforce = $&vctrl_hold
alterparam vctrl0 = $&vctrl_hold
reset
ac lin 3 39.9e6 40.1e6
let z_pins = v(xi) - v(xo)
let r_small = real(z_pins[1])
let x_small = imag(z_pins[1])
let load_small_pf = 1e12 * (1 / (w * abs(x_small)) - c0_bench)
echo "noise: small-signal pins and C0 at 40 MHz, $&r_small ohm and $&x_small ohm, a load of $&load_small_pf pF besides C0"

* Open-circuit noise across the pins, in series with the motional branch
* Each noise analysis leaves its totals plot current, after its spectrum
noise v(xi, xo) Iprobe lin 21 39.9e6 40.1e6
setplot previous
let e_pins = onoise_spectrum[10]
let e_pins_min = vecmin(onoise_spectrum)
let e_pins_max = vecmax(onoise_spectrum)

* Noise at XO alone
noise v(xo) Iprobe lin 21 39.9e6 40.1e6
setplot previous
let e_xo = onoise_spectrum[10]
let e_xo_min = vecmin(onoise_spectrum)
let e_xo_max = vecmax(onoise_spectrum)
setplot const
if (e_pins <= 0) or (e_xo <= 0)
  echo "noise: .noise gave no density, no figures"
  quit 1
end
echo "noise: pins noise $&e_pins V/rtHz at 40 MHz, $&e_pins_min to $&e_pins_max V/rtHz over 39.9 to 40.1 MHz"
echo "noise: XO noise $&e_xo V/rtHz at 40 MHz, $&e_xo_min to $&e_xo_max V/rtHz over 39.9 to 40.1 MHz"
echo "noise: the phase-noise floor that follows is an estimate from .noise"
quit 0
.endc
.end
