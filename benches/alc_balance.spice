Ducaro amplitude loop balance

.include $ROOT/build/xschem/ducaro_bias.spice
.include $ROOT/benches/measure.spice

.param amp=1 xdc=0.5 fxo=40e6

* supply, enable and bias
Vdd VDD 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive EN 1k
Xbias IREF EN VDD 0 ducaro_bias

* loop block with XI driven through 1 kohm into the pin's 21 pF
Xalc XI VCTRL AMP_OK IREF EN VDD 0 ducaro_alc
Vsource source 0 sin({xdc} {amp} {fxo})
Rsource source XI 1k
XCpin XI 0 cap_cmim w=118e-6 l=118e-6 m=1
Cok AMP_OK 0 20f

* VCTRL held mid-range, so the sign of the loop current into it shows the side of the balance
Rforce VCTRL vforce 1
Vforce vforce 0 0.45

.param vpk0=0.47
.ic v(XI)={xdc} v(xalc.vf)=0.45 v(xalc.vpk)={vpk0}
.option method=gear reltol=1e-4

.control
set noaskquit
save xi vforce#branch xalc.vrep
let amp_lo = 1
let amp_hi = 3
let amp_now = 0
let swing = 0
let push = 0
let seen_up = 0
let seen_down = 0
let step = 0
let vpk_start = 0

* Start VPK at the replica level and read the loop current after 0.8 us.
* The transconductor's mirror settles over about a microsecond, and a start
* far from balance biases the early loop current by tens of mV of swing.
op
let vpk_start = v(xalc.vrep)
alterparam vpk0=$&vpk_start
echo "alc_balance: VPK starts at the replica level, $&vpk_start V"

* Bisect the source amplitude for the sign change of the loop current
while step < 6
  let amp_now = (amp_lo + amp_hi) / 2
  alterparam amp=$&amp_now
  reset
  save xi vforce#branch
  tran 125p 1u 0 125p
  meas tran push avg i(vforce) from=0.8u to=1u
  meas tran xmax max v(xi) from=0.8u to=1u
  meas tran xmin min v(xi) from=0.8u to=1u
  let swing = half_swing(xmax, xmin)
  echo "alc_balance: source $&amp_now V, XI swing $&swing V, loop current into VCTRL $&push A"
  if push > 0
    let amp_lo = amp_now
    let seen_up = 1
  else
    let amp_hi = amp_now
    let seen_down = 1
  end
  let step = step + 1
end

* Print only a balance found inside the range
if (seen_up = 0) or (seen_down = 0)
  echo "alc_balance: no sign change between 1 and 3 V at the source, no figures"
else
  let setpoint_mv = 1000 * swing * ((amp_lo + amp_hi) / 2) / amp_now
  echo "setpoint_mv = $&setpoint_mv"
end
.endc
