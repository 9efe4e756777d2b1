Ducaro balance swing at codes 0 and 31

.include $ROOT/benches/ducaro_pins.spice

.control
set noaskquit
save xi vforce#branch
let im_lo = 0
let im_hi = 0
let im_now = 0
let im_bal = 0
let amp_run = 0
let amp_bal = 0
let push_run = 0
let step = 0
let rest = 0
let level = 0
let amp_min = 10
let amp_max = 0
let drive_max = 0

* Bisect the source amplitude at codes 0 and 31 by the sign of the loop
* current into VCTRL, which is held mid-range. A free VCTRL runs to a rail first.
alterparam rforce=1
alterparam vforce=0.45
alterparam vctrl0=0.45
foreach code 0 31
  let rest = $code
  foreach bit 0 1 2 3 4
    let level = rest - 2 * floor(rest / 2)
    let rest = floor(rest / 2)
    alterparam code$bit = $&level
  end
  let im_lo = 1.0e-3
  let im_hi = 3.0e-3
  let step = 0
  while step < 6
    let im_now = (im_lo + im_hi) / 2
    alterparam idip=$&im_now
    reset
    tran 62.5p 0.6u 0 62.5p
    meas tran push_avg avg i(vforce) from=0.4u to=0.6u
    meas tran xmax max v(xi) from=0.4u to=0.6u
    meas tran xmin min v(xi) from=0.4u to=0.6u
    let amp_run = half_swing(xmax, xmin)
    let push_run = push_avg
    echo "balance: code $code, Im $&im_now A, swing $&amp_run V, loop current into VCTRL $&push_run A"
    if push_run > 0
      let im_lo = im_now
    else
      let im_hi = im_now
    end
    let step = step + 1
  end
  let im_bal = (im_lo + im_hi) / 2
  let amp_bal = amp_run * im_bal / im_now
  let drive_run = drive_level(im_bal, 50)
  echo "balance: code $code, swing $&amp_bal V at Im $&im_bal A"
  if amp_bal < amp_min
    let amp_min = amp_bal
  end
  if amp_bal > amp_max
    let amp_max = amp_bal
  end
  if drive_run > drive_max
    let drive_max = drive_run
  end
end

let amp_xi_min_mv = amp_min * 1e3
let amp_xi_max_mv = amp_max * 1e3
let drive_max_uw = drive_max * 1e6
echo "amp_xi_min_mv = $&amp_xi_min_mv"
echo "amp_xi_max_mv = $&amp_xi_max_mv"
echo "drive_max_uw = $&drive_max_uw"
.endc
.end
