* Ducaro detector held runs for the model

* The model bench puts this block after the circuit of alc_balance.spice, and
* sets run_amp, with its _count, in a control block ahead of it. Each run
* lasts 3 us, because the transconductor's mirror settles with a time
* constant near 0.8 us.
.control
set noaskquit
setplot const
let k = 0
let amp_now = 0
let swing = 0
let push = 0
let vpk_start = 0

* Start VPK at the replica level
op
let vpk_start = v(xalc.vrep)
alterparam vpk0=$&vpk_start

while k < run_amp_count
  let amp_now = run_amp[k]
  alterparam amp=$&amp_now
  reset
  save xi vforce#branch
  tran 125p 3u 0 125p
  meas tran push_avg avg i(vforce) from=2.6u to=3u
  meas tran xmax max v(xi) from=2.8u to=3u
  meas tran xmin min v(xi) from=2.8u to=3u
  let swing = half_swing(xmax, xmin)
  let push = push_avg
  echo "model_detector: source $&amp_now swing $&swing push $&push"
  let k = k + 1
end
.endc
