Ducaro whole circuit on the crystal

.include $ROOT/benches/ducaro_pins.spice
.include $ROOT/benches/xi_centre.spice

* Largest time step, read back through a source in the operating point
.param largest_step=250p
Vstep step_level 0 {largest_step}

* Keep the truncation tolerance with the logic in
* ngspice cuts trtol from 7 to 1 once an XSPICE device is present. That
* added a third more steps at 250 ps and moved no figure, once the logic's
* output edges land on whole steps (spice/ducaro.spice).
.option xtrtol=7

.control
set noaskquit

* Frequency offset with the trapezoidal step error (w h)^2 / 12 added back
define trap_corrected_ppm(raw, w, h) raw + 1e6 * (w * h)^2 / 12

* Trapezoidal step error of the steps dt taken inside a window, in ppm
define taken_step_ppm(dt, window, w) 1e6 * mean(window * dt * (w * dt)^2 / 12) / mean(window * dt)

* Gate bit from its extremes, and whether it stayed on one side of half
define gate_bit(low, high, half) low gt half
define gate_unknown(low, high, half) (low le half) * (high ge half)

* Next source amplitude, kept within a factor of the last one
define bounded_step(next, last, factor) min(max(next, last / factor), last * factor)

* Level as a share of the supply
define share_pct(level, supply) 100 * level / supply

let w = 2*pi*40e6
let rm_run = 50
let im0 = 1.9e-3
let first_step = 0.05
let step_limit = 1.5
let im_tolerance = 0.005
let v0 = 0.40
let v1 = 0.46
let amp_bal = 0
let im_bal = 0
let vctrl_bal = 0
let vpk_bal = 0
let ikick_now = 0
let vctrl_top = 0
let vpk_start = 0
let stage = 0
let run = 0
let im_next = 0
let h = 0
let points_nominal = 0
let search_runs = 0
let im_now = 0
let v_now = 0
let a_now = 0
let d_now = 0
let r_now = 0
let pk_now = 0
let im_a = 0
let d_a = 0
let rd_a = 0
let rd_b = 0

* Find the top of the VCTRL range with no swing
* Give the save list after every reset, because reset drops it and the run
* would then keep every node.
save xd.vctrl xd.xalc.vrep step_level
op
let vctrl_top = v(xd.vctrl)
let vpk_start = v(xd.xalc.vrep)
let h = v(step_level)
let points_nominal = 10u / h
echo "xo: VCTRL rests at $&vctrl_top V with no swing"
echo "xo: largest time step $&h s"

* Start VPK at the replica level and read the loop current after 0.8 us.
* The transconductor's mirror settles over about a microsecond, and a start
* far from balance biases the early loop current by tens of mV of swing.
alterparam vpk0 = $&vpk_start

* Search the balance with the dipole source and VCTRL held. Stage 0 takes
* secant steps on the loop current against the source amplitude from the
* nominal balance, and stops once the next step would move the amplitude by
* under 0.5 %. Its last run gives the balance swing and Rd, and stages 2 and
* 3 find the VCTRL that gives -Rm.
alterparam rforce=1
let im_now = im0
let v_now = v0
while stage < 4
  alterparam idip = $&im_now
  alterparam vforce = $&v_now
  alterparam vctrl0 = $&v_now
  reset
  save xi xo xd.xalc.vpk vforce#branch
  tran $&h 1u 0 $&h
  meas tran xmax max v(xi) from=0.8u to=1u
  meas tran xmin min v(xi) from=0.8u to=1u
  meas tran dpk avg v(xd.xalc.vpk) from=0.8u to=1u
  meas tran iota avg i(vforce) from=0.8u to=1u
  meas tran xo_centre avg v(xo) from=0.8u to=1u
  alterparam xi0=$&xo_centre
  let vprod = (v(xi) - v(xo)) * sin(w * time)
  meas tran integ integ vprod from=0.8u to=1u
  let a_now = half_swing(xmax, xmin)
  let d_now = iota
  let pk_now = dpk
  let r_now = rd_dipole(integ, 0.2u, im_now)
  echo "xo search: Im $&im_now A, VCTRL $&v_now V, swing $&a_now V, loop current into VCTRL $&d_now A, Rd $&r_now ohm"
  if stage = 0
    if run = 0
      if d_now > 0
        let im_next = im_now * (1 + first_step)
      else
        let im_next = im_now * (1 - first_step)
      end
    else
      if d_now = d_a
        echo "xo search: the loop current did not move with the source, no figures"
        quit 1
      end
      let im_next = bounded_step(line_root(im_a, d_a, im_now, d_now), im_now, step_limit)
      if abs(im_next / im_now - 1) < im_tolerance
        let im_bal = im_next
        let amp_bal = a_now
        let rd_a = r_now
        let v_now = v1
        let stage = 2
        let search_runs = run + 1
        echo "xo search: balance after $&search_runs secant runs"
      end
    end
    if stage = 0
      if run = 6
        echo "xo search: no balance after 7 secant runs, no figures"
        quit 1
      end
      let im_a = im_now
      let d_a = d_now
      let im_now = im_next
    end
  else
    if stage = 2
      let rd_b = r_now
      let v_now = line_root(v0, rm_run + rd_a, v1, rm_run + rd_b)
      let stage = 3
    else
      let vctrl_bal = line_root(v1, rm_run + rd_b, v_now, rm_run + r_now)
      let vpk_bal = pk_now
      let stage = 4
    end
  end
  let run = run + 1
end

let ikick_now = 0.975 * im_bal
echo "xo search: balance swing $&amp_bal V at Im $&im_bal A, VCTRL $&vctrl_bal V"
if (vctrl_bal < 0.2) or (vctrl_bal > vctrl_top) or (amp_bal < 0.1) or (amp_bal > 0.6)
  echo "xo search: balance out of range, no figures"
  quit 1
end

* Run the whole circuit on the crystal for 10 us
* Bring the control logic in, hold RST_N low for 10 ns and write the code
* with a TRIM_WE pulse at 20 ns, as a user would.
alterparam logic=1
alterparam reset_end=10n
alterparam write1=20n
alterparam rforce=1e12
alterparam idip=0
alterparam rm=$&rm_run
alterparam ikick=$&ikick_now
alterparam vctrl0=$&vctrl_bal
alterparam vpk0=$&vpk_bal
reset
save xi xo xxtal.m2 clk ready vdd xd.xanalog.vctrl xd.amp_ok vdd#branch xd.code[0] xd.code[1] xd.code[2] xd.code[3] xd.code[4]
echo "xo: 10 us with the motional current started at 0.975 of balance, the logic in"
tran $&h 10u 0 $&h
* Count the time points, because breakpoints from the logic's bridges and
* sources add steps beyond those of the largest step
rusage tranpoints accept rejected traniter trantime
let points_accepted = length(time) - 1
echo "xo: the 10 us run took $&points_accepted accepted steps against $&points_nominal at the largest step"

* Read the swing at 4, 6, 8 and 10 us
let swing = vector(4)
let k = 0
foreach tend 4u 6u 8u 10u
  let t1 = $tend - 0.25u
  let smax = -1
  let smin = 1
  meas tran smax max v(xi) from=$&t1 to=$tend
  meas tran smin min v(xi) from=$&t1 to=$tend
  let swing[k] = half_swing(smax, smin)
  let s_now = swing[k] * 1e3
  echo "xo: swing at $tend is $&s_now mV"
  let k = k + 1
end
if vecmin(swing) < 0.05
  echo "xo: the swing died out, no figures"
  quit 1
end

* Read the frequency over the last 2 us
* Count the motional current's crossings, because XI's DC level still
* settles through the 200 kohm feedback resistor and moves the crossings
* of XI - XO. The XI - XO reading is printed beside it.
let ta = -1
let tb = -1
let imot = (v(xxtal.m2) - v(xo)) / rm_run
meas tran ta when imot=0 rise=1 td=8u
meas tran tb when imot=0 rise=80 td=8u
if (ta < 8u) or (tb < ta)
  echo "xo: no oscillation in the last 2 us, no figures"
  quit 1
end
let freq_offset_raw_ppm = offset_ppm(ta, tb, 80, 40e6)
let ta_pins = -1
let tb_pins = -1
let vdiff = v(xi) - v(xo)
meas tran ta_pins when vdiff=0 rise=1 td=8u
meas tran tb_pins when vdiff=0 rise=80 td=8u
if (ta_pins < 8u) or (tb_pins < ta_pins)
  echo "xo: frequency offset $&freq_offset_raw_ppm ppm from the motional current, no XI - XO reading"
else
  let pins_ppm = offset_ppm(ta_pins, tb_pins, 80, 40e6)
  echo "xo: frequency offset $&freq_offset_raw_ppm ppm from the motional current, $&pins_ppm ppm from XI - XO, both uncorrected"
end

* Add back the trapezoidal step error of the steps taken
* The squarer's edges shorten about one step in six below the largest, so
* the error is summed over the steps taken in the counted periods, and the
* figure at the largest step alone is printed beside it.
let n_all = length(time)
let dt = time[1, n_all - 1] - time[0, n_all - 2]
let window = (time[1, n_all - 1] gt ta) * (time[1, n_all - 1] le tb)
let taken_error_ppm = taken_step_ppm(dt, window, w)
let freq_offset_ppm = freq_offset_raw_ppm + taken_error_ppm
let largest_step_ppm = trap_corrected_ppm(freq_offset_raw_ppm, w, h)
let largest_error_ppm = largest_step_ppm - freq_offset_raw_ppm
let short_steps = mean(window * (dt lt 0.9 * h)) * length(dt)
let window_steps = mean(window) * length(dt)
echo "xo: step error $&taken_error_ppm ppm from the steps taken, $&largest_error_ppm ppm at the largest step alone"
echo "xo: $&short_steps of $&window_steps steps in the counted periods are under 0.9 of the largest"
echo "xo: corrected offset $&freq_offset_ppm ppm from the steps taken, $&largest_step_ppm ppm at the largest step alone"

* Read the load that the motional branch sees from the fundamentals of
* XI - XO and the motional current over the counted periods
let c0_bench = 2p
let w_run = 2 * pi * 79 / (tb - ta)
let v_cos = vdiff * cos(w_run * time)
let v_sin = vdiff * sin(w_run * time)
let i_cos = imot * cos(w_run * time)
let i_sin = imot * sin(w_run * time)
meas tran vc_int integ v_cos from=$&ta to=$&tb
meas tran vs_int integ v_sin from=$&ta to=$&tb
meas tran ic_int integ i_cos from=$&ta to=$&tb
meas tran is_int integ i_sin from=$&ta to=$&tb
let i_norm = ic_int * ic_int + is_int * is_int
let r_seen = -(vc_int * ic_int + vs_int * is_int) / i_norm
let x_seen = -(vc_int * is_int - vs_int * ic_int) / i_norm
let cl_seen_pf = 1e12 * (1 / (w_run * abs(x_seen)) - c0_bench)
echo "xo: the motional branch sees $&r_seen ohm and $&x_seen ohm reactance, a running load of $&cl_seen_pf pF besides C0"

* Take C0 away to give the pins' own Rd and Xd. loadcap reads Xd at the
* Rd that balances Rm, and Xd grows with |Rd|, so a run whose swing still
* moves compares with loadcap at its own Rd.
let g_seen = r_seen / (r_seen * r_seen + x_seen * x_seen)
let b_pins = -x_seen / (r_seen * r_seen + x_seen * x_seen) - w_run * c0_bench
let rd_pins = g_seen / (g_seen * g_seen + b_pins * b_pins)
let xd_pins = -b_pins / (g_seen * g_seen + b_pins * b_pins)
let cl_pins_pf = 1e12 * load_cap(xd_pins, w_run)
echo "xo: without C0 the pins present Rd $&rd_pins ohm and Xd $&xd_pins ohm, a load of $&cl_pins_pf pF"

* Read supply current and VCTRL
meas tran idd avg vdd#branch from=8u to=10u
meas tran vcmax max v(xd.xanalog.vctrl) from=8u to=10u
meas tran vcmin min v(xd.xanalog.vctrl) from=8u to=10u
let swing_change_pct = change_pct(swing[2], swing[3])
let idd_ma = -idd * 1e3
let vctrl_margin_mv = 1e3 * min(vcmin, vctrl_top - vcmax)
meas tran amp_ok_min min v(xd.amp_ok) from=8u to=10u
meas tran xi_centre avg v(xi) from=8u to=10u
meas tran vdd_level avg v(vdd) from=8u to=10u
let amp_ok_min_pct = 100 * amp_ok_min / vdd_level
echo "xo: VCTRL from $&vcmin to $&vcmax V over the last 2 us, range 0 to $&vctrl_top V"
echo "xo: AMP_OK at least $&amp_ok_min V over the last 2 us"
echo "xo: XI centre $&xi_centre V over the last 2 us"
echo "freq_offset_ppm = $&freq_offset_ppm"
echo "freq_offset_raw_ppm = $&freq_offset_raw_ppm"
echo "swing_change_pct = $&swing_change_pct"
echo "idd_ma = $&idd_ma"
echo "vctrl_margin_mv = $&vctrl_margin_mv"
echo "amp_ok_min_pct = $&amp_ok_min_pct"

* Read when AMP_OK, READY and CLK rise
let half = vdd_level / 2
* The kicked start holds VPK at its balance, so AMP_OK is often high from
* the operating point and has no rising edge.
let t_amp_ok = -1
let t_ready = -1
let t_clk = -1
let amp_ok_start = v(xd.amp_ok)[0]
if amp_ok_start > half
  let t_amp_ok = 0
else
  meas tran t_amp_ok when v(xd.amp_ok)=$&half rise=1
end
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_clk when v(clk)=$&half rise=1
if t_amp_ok < 0
  echo "xo: AMP_OK did not rise within the run, no READY figures"
  quit 1
end
let amp_ok_rise_us = t_amp_ok * 1e6
echo "xo: AMP_OK rises at $&amp_ok_rise_us us"
if (t_ready < 0) or (t_clk < 0)
  echo "xo: READY or CLK did not rise within the run, no READY figures"
  quit 1
end
let ready_rise_us = t_ready * 1e6
let clk_start_us = t_clk * 1e6

* Check for CLK before READY, and READY low again
meas tran clk_early_v max v(clk) from=0 to=$&t_ready
let ready_after = t_ready + 1n
meas tran ready_low_v min v(ready) from=$&ready_after to=10u
echo "xo: READY rises at $&ready_rise_us us, CLK at $&clk_start_us us, CLK up to $&clk_early_v V before READY"
let ready_low_pct = share_pct(ready_low_v, vdd_level)
echo "xo: READY at least $&ready_low_v V after it rose"

* Read CLK's duty over the last 2 us, or from READY if later
* A ramp of the drive counts half high and half low, so the average level
* over whole periods gives the duty at half the supply.
let t_duty = 8u
if t_ready > 7.9u
  let t_duty = t_ready + 100n
end
let ta_clk = -1
let tb_clk = -1
meas tran ta_clk when v(clk)=$&half rise=1 td=$&t_duty
let last_rise = floor((10u - ta_clk) / 25.1n) + 1
meas tran tb_clk when v(clk)=$&half rise=$&last_rise td=$&t_duty
if (ta_clk < t_duty) or (tb_clk < ta_clk + 1u)
  echo "xo: under 1 us of CLK after READY, no duty figure"
  quit 1
end
meas tran clk_level avg v(clk) from=$&ta_clk to=$&tb_clk
let clk_duty_pct = 100 * clk_level / vdd_level
let duty_window_us = (tb_clk - ta_clk) * 1e6
echo "xo: CLK duty $&clk_duty_pct % over $&duty_window_us us"
echo "ready_rise_us = $&ready_rise_us"
echo "clk_start_us = $&clk_start_us"
echo "clk_early_v = $&clk_early_v"
echo "clk_duty_pct = $&clk_duty_pct"
echo "ready_low_pct = $&ready_low_pct"

* Read the code that the banks carry over the last 2 us
* A gate that crosses half the supply there carries no bit, and the code
* then reads -1. The extremes start outside the rails, so a failed measure
* also reads as no bit.
let code_read = 0
let code_unknown = 0
let k = 0
foreach gate xd.code[0] xd.code[1] xd.code[2] xd.code[3] xd.code[4]
  let gate_low = -1
  let gate_high = 2 * vdd_level
  meas tran gate_low min v($gate) from=8u to=10u
  meas tran gate_high max v($gate) from=8u to=10u
  echo "xo: bank gate $gate from $&gate_low to $&gate_high V"
  let code_read = code_read + 2^k * gate_bit(gate_low, gate_high, half)
  let code_unknown = code_unknown + gate_unknown(gate_low, gate_high, half)
  let k = k + 1
end
if code_unknown > 0
  echo "xo: $&code_unknown bank gates cross half the supply, no code"
  let code_read = -1
end
echo "code_read = $&code_read"

* Keep the last 50 ns of XI, XO and CLK for the plot
linearize v(xi) v(xo) v(clk)
let n = length(time)
let first = n - 801
let wave_xi = v(xi)[first, n - 1]
let wave_xo = v(xo)[first, n - 1]
let wave_clk = v(clk)[first, n - 1]
let wave_time = time[first, n - 1]
setscale wave_time
wrdata xo_wave.txt wave_xi wave_xo wave_clk
.endc
.end
