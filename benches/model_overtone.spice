Ducaro pin impedance at the fundamental and third overtone for the model

.include $ROOT/benches/ducaro_pins.spice
.include $ROOT/benches/xi_centre.spice

* Test current into XI out of XO, with C0 in place and the motional branch open
.param ac_pins=1
Ipins xo xi dc 0 ac {ac_pins}

* The model bench sets run_code and run_vctrl, each with its _count, in a
* control block ahead of this one. A negative VCTRL leaves VCTRL free, so
* that it rests at the top of its range as at start-up.
.control
set noaskquit
setplot const
let k = 0
let code = 0
let level = 0
let v_now = 0
let v_run = 0
let vf_run = 0
let vpk_run = 0
let f_now = 0
let re_now = 0
let im_now = 0

while k < run_code_count
  let code = run_code[k]
  foreach bit 0 1 2 3 4
    let level = code_bit(code, $bit)
    alterparam code$bit = $&level
  end
  let v_now = run_vctrl[k]
  if v_now < 0
    alterparam rforce=1e12
  else
    alterparam rforce=1
    alterparam vforce=$&v_now
  end
  reset
  save xi xo xd.vctrl xd.xalc.vf xd.xalc.vpk
  op
  let v_run = v(xd.vctrl)
  let vf_run = v(xd.xalc.vf)
  let vpk_run = v(xd.xalc.vpk)
  foreach f_point 40meg 120meg
    ac lin 1 $f_point $f_point
    let impedance = v(xi) - v(xo)
    let f_now = real(frequency)
    let re_now = real(impedance)
    let im_now = imag(impedance)
    echo "model_overtone: code $&code vctrl $&v_run vf $&vf_run vpk $&vpk_run f $&f_now re $&re_now im $&im_now"
  end
  let k = k + 1
end
.endc
.end
