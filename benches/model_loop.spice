Ducaro loop small-signal reads for the model

.include $ROOT/benches/ducaro_pins.spice
.include $ROOT/benches/xi_centre.spice

* Hold the detector node and VCTRL with sources of the bench's own, so that
* the transconductor is read at its balance and the filter from VCTRL.
.param vpk_hold=0.5 vctrl_hold=0.45 ac_pk=0 ac_ctrl=0
Vpk_hold xd.xalc.vpk 0 dc {vpk_hold} ac {ac_pk}
Rctrl_hold xd.vctrl ctrl_hold 1
Vctrl_hold ctrl_hold 0 dc {vctrl_hold} ac {ac_ctrl}

* The model bench sets run_code and run_vctrl, each with its _count, in a
* control block ahead of this one. The loop block's large-signal table is
* read first, and the AC reads then follow at each case.
.control
set noaskquit
setplot const
let k = 0
let code = 0
let level = 0
let v_now = 0
let vpk_zero = 0
let n = 0
let j = 0
let f_now = 0
let re_now = 0
let im_now = 0
let v_sweep = 0
let vf_sweep = 0

* Loop current into VCTRL over the detector level and VCTRL, with the
* filter's node VF, for the large-signal envelope. The loop block does not
* see the code, so one table serves every case.
reset
save xd.xalc.vpk xd.vctrl xd.xalc.vf vctrl_hold#branch
dc vpk_hold 0.1 1.1 0.02 vctrl_hold 0 0.8 0.025
let vpk_sweep = v(xd.xalc.vpk)
let push_sweep = i(vctrl_hold)
let v_sweep = v(xd.vctrl)
let vf_sweep = v(xd.xalc.vf)
let n = length(vpk_sweep)
let j = 0
while j < n
  let f_now = vpk_sweep[j]
  let v_now = v_sweep[j]
  let re_now = push_sweep[j]
  let im_now = vf_sweep[j]
  echo "model_loop_table: vpk $&f_now vctrl $&v_now push $&re_now vf $&im_now"
  let j = j + 1
end

while k < run_code_count
  let code = run_code[k]
  foreach bit 0 1 2 3 4
    let level = code_bit(code, $bit)
    alterparam code$bit = $&level
  end
  let v_now = run_vctrl[k]
  alterparam vctrl_hold=$&v_now
  alterparam ac_pk=0
  alterparam ac_ctrl=0
  reset
  save xd.xalc.vpk xd.vctrl vctrl_hold#branch

  * Find the detector level at which the loop current into VCTRL is zero
  dc vpk_hold 0.1 1.1 0.01
  meas dc vpk_zero when i(vctrl_hold)=0
  echo "model_loop_zero: code $&code vctrl $&v_now vpk $&vpk_zero"

  * Transconductance from the detector node to the current into VCTRL
  alterparam vpk_hold=$&vpk_zero
  alterparam ac_pk=1
  reset
  save xd.xalc.vpk xd.vctrl vctrl_hold#branch
  ac dec 10 1 10meg
  let gain = -i(vctrl_hold) / v(xd.xalc.vpk)
  let n = length(frequency)
  let j = 0
  while j < n
    let f_now = real(frequency[j])
    let re_now = real(gain[j])
    let im_now = imag(gain[j])
    echo "model_loop_gm: code $&code f $&f_now re $&re_now im $&im_now"
    let j = j + 1
  end

  * Admittance at VCTRL, filter and every other load on the node
  alterparam ac_pk=0
  alterparam ac_ctrl=1
  reset
  save xd.xalc.vpk xd.vctrl vctrl_hold#branch
  ac dec 10 1 10meg
  let admittance = -i(vctrl_hold) / v(xd.vctrl)
  let n = length(frequency)
  let j = 0
  while j < n
    let f_now = real(frequency[j])
    let re_now = real(admittance[j])
    let im_now = imag(admittance[j])
    echo "model_loop_y: code $&code f $&f_now re $&re_now im $&im_now"
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
