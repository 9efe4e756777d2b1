* Ducaro detector held runs for the model

* The model bench puts this block after the circuit of alc_balance.spice, and
* sets amp_first, target_swing, swing_spread and held_step in a control block
* ahead of it. The first run starts below the target swing, and the second is
* scaled from it to lie above. Each run lasts 3 us, because the
* transconductor's mirror settles with a time constant near 0.8 us. The
* detector level VPK is averaged too, for the model's map from swing to VPK.
.control
set noaskquit
setplot const
let k = 0
let amp_now = amp_first
let swing = 0
let push = 0
let vpk_start = 0
let vpk_held = 0

* Start VPK at the replica level
op
let vpk_start = v(xalc.vrep)
alterparam vpk0=$&vpk_start

while k < 2
  alterparam amp=$&amp_now
  reset
  save xi vforce#branch xalc.vpk
  tran $&held_step 3u 0 $&held_step
  meas tran push_avg avg i(vforce) from=2.6u to=3u
  meas tran vpk_avg avg v(xalc.vpk) from=2.6u to=3u
  meas tran xmax max v(xi) from=2.8u to=3u
  meas tran xmin min v(xi) from=2.8u to=3u
  let swing = half_swing(xmax, xmin)
  let push = push_avg
  let vpk_held = vpk_avg
  echo "model_detector: source $&amp_now swing $&swing push $&push vpk $&vpk_held"
  let amp_now = amp_now * target_swing * (1 + swing_spread) / swing
  let k = k + 1
end
.endc
