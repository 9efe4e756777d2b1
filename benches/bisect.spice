* Ducaro balance search

* The bench sets bisect_count and the first bisect_count entries of
* bisect_codes, a vector of two or more because ngspice cannot index a vector
* of one, and reads bisect_ok, bisect_im, bisect_amp and bisect_xi after this
* block, and start_xi, start_xf, start_gn, start_gp and start_vddi, the
* settled start. VCTRL is held mid-range, because a free VCTRL runs to a rail before
* its direction can be read, and the loop current into it, averaged over the
* read window, tells how far the swing lies from the balance.

* Largest step of every dipole-source run, here and in the benches that
* include this file. Trapezoidal integration at this step keeps the swing,
* Rd and the running load within 0.5 % of a 62.5 ps run (design notes,
* Search and step cost).
.param source_step=250p
.csparam source_step={source_step}

* Settled start of the amplifier's bias nodes
* XF, GN, GP and VDDI move from the operating point to their running levels
* once the swing starts and ring with a period of about 3 us, and XI follows
* XO's average through 200 kohm over 6 to 9 us. One settling run finds those
* levels, and every later run starts the nodes there and XI at XO's average.
* XO starts at XI's level too, so that the operating point that the run
* starts from sets the 1 Mohm line from XO to XF and the 200 kohm line to XI
* at their running levels, not at XO's resting level.
.param xf0=0.5 gn0=0.3 gp0=0.4 vddi0=0.9
.ic v(xd.xamp.xf)={xf0} v(xd.xamp.gn)={gn0} v(xd.xamp.gp)={gp0} v(xd.xamp.vddi)={vddi0}
.ic v(xo)={xi0}

.control
setplot const

* Fail with no codes given, because ngspice runs on after a bad let
let bisect_ok = 0
let bisect_im = vector(length(bisect_codes))
let bisect_amp = vector(length(bisect_codes))
let bisect_xi = vector(length(bisect_codes))
let bisect_ok = (length(bisect_im) >= bisect_count) and (bisect_count >= 0)
let bisect_index = 0
let bisect_code = 0
let bisect_level = 0
let bisect_runs = 0
let bisect_done = 0
let bisect_vpk = 0
let bisect_scale = 1
let settle_time = 6u
let settle_from = 3u
let settle_step = 1n
let push_slope = 1.2e-7
* Read after 0.8 us, because the loop's mirror settles over about a
* microsecond: a read over 0.4 to 0.6 us put the ss_cold balance 5 mV low.
let read_start = 0.8u
let read_end = 1u
let run_limit = 6
let im_tolerance = 31e-6
let im_floor = 1.0e-3
let im_ceiling = 3.0e-3
let im_first = 0
let im_now = 0
let im_next = 0
let im_root = 0
let im_step = 0
let im_prev = 0
let push_now = 0
let push_prev = 0
let im_low = 0
let push_low = 0
let im_high = 0
let push_high = 0
let have_low = 0
let have_high = 0
let amp_run = 0
let xi_run = 0
let start_xi = 0
let start_xf = 0
let start_gn = 0
let start_gp = 0
let start_vddi = 0
alterparam rforce=1
alterparam vforce=0.45
alterparam vctrl0=0.45

* Start VPK at the replica level, where the transconductor's pair is
* balanced, so that the loop current read near the balance is not biased by
* a detector start far from its level. Reset first, so that the operating
* point takes the bench's last alterparam.
reset
op
let bisect_vpk = v(xd.xalc.vrep)
let bisect_scale = v(vdd) / 1.2
let start_xi = v(xi)
let start_xf = v(xd.xamp.xf)
let start_gn = v(xd.xamp.gn)
let start_gp = v(xd.xamp.gp)
let start_vddi = v(xd.xamp.vddi)
alterparam vpk0=$&bisect_vpk
alterparam xi0=$&start_xi
alterparam xf0=$&start_xf
alterparam gn0=$&start_gn
alterparam gp0=$&start_gp
alterparam vddi0=$&start_vddi
echo "bisect: VPK starts at the replica level, $&bisect_vpk V"

* Settle the bias nodes and XO's average once
* The settling run starts from the operating point at the first code's
* first Im and steps at 1 ns, because it gives no figure, only levels,
* and those agree with a 125 ps run within a few mV. It averages over its
* last 3 us, one period of the bias nodes' ring.
if (bisect_count > 0) and (bisect_ok > 0)
  let bisect_code = bisect_codes[0]
  foreach bit 0 1 2 3 4
    let bisect_level = code_bit(bisect_code, $bit)
    alterparam code$bit = $&bisect_level
  end
  let im_now = (1.70e-3 + 19.5e-6 * bisect_code) * bisect_scale
  alterparam idip=$&im_now
  reset
  save xi xo xd.xamp.xf xd.xamp.gn xd.xamp.gp xd.xamp.vddi
  tran $&settle_step $&settle_time 0 $&settle_step
  meas tran xi_centre avg v(xi) from=$&settle_from to=$&settle_time
  meas tran xo_centre avg v(xo) from=$&settle_from to=$&settle_time
  meas tran xf_centre avg v(xd.xamp.xf) from=$&settle_from to=$&settle_time
  meas tran gn_centre avg v(xd.xamp.gn) from=$&settle_from to=$&settle_time
  meas tran gp_centre avg v(xd.xamp.gp) from=$&settle_from to=$&settle_time
  meas tran vddi_centre avg v(xd.xamp.vddi) from=$&settle_from to=$&settle_time
  let start_xi = xo_centre
  let start_xf = xf_centre
  let start_gn = gn_centre
  let start_gp = gp_centre
  let start_vddi = vddi_centre
  alterparam xi0=$&start_xi
  alterparam xf0=$&start_xf
  alterparam gn0=$&start_gn
  alterparam gp0=$&start_gp
  alterparam vddi0=$&start_vddi
  echo "bisect: settled start at Im $&im_now A, XO centre $&xo_centre V, XF $&xf_centre V, GN $&gn_centre V, GP $&gp_centre V, VDDI $&vddi_centre V"
end

* Search the source amplitude at each code
* The first Im follows the typical balance over the codes, scaled with VDD
* as the set point is, and at later codes by what the first code found. The
* second run steps by the loop current over a typical slope, held to 1 to
* 8 %, then secant steps follow.
while (bisect_index < bisect_count) and (bisect_ok > 0)
  let bisect_code = bisect_codes[bisect_index]
  foreach bit 0 1 2 3 4
    let bisect_level = code_bit(bisect_code, $bit)
    alterparam code$bit = $&bisect_level
  end
  let im_first = (1.70e-3 + 19.5e-6 * bisect_code) * bisect_scale
  let im_now = im_first
  let have_low = 0
  let have_high = 0
  let bisect_runs = 0
  let bisect_done = 0
  while (bisect_done = 0) and (bisect_ok > 0)
    alterparam idip=$&im_now
    reset
    save xi xo vdd vforce#branch xd.iref xd.xalc.pb xd.xalc.vpk xd.xalc.vrep xd.xalc.vr9 xd.xalc.cs xd.xalc.cs2
    tran $&source_step $&read_end 0 $&source_step
    meas tran push_avg avg i(vforce) from=$&read_start to=$&read_end
    meas tran xmax max v(xi) from=$&read_start to=$&read_end
    meas tran xmin min v(xi) from=$&read_start to=$&read_end
    meas tran xi_centre avg v(xi) from=$&read_start to=$&read_end
    meas tran xo_centre avg v(xo) from=$&read_start to=$&read_end
    let amp_run = half_swing(xmax, xmin)
    let push_now = push_avg
    let xi_run = xi_centre
    let bisect_runs = bisect_runs + 1
    echo "bisect: code $&bisect_code, Im $&im_now A, swing $&amp_run V, loop current into VCTRL $&push_now A, XI centre $&xi_centre V, XO centre $&xo_centre V"

    * Keep the bracket, positive current below the balance
    if push_now > 0
      let im_low = im_now
      let push_low = push_now
      let have_low = 1
    else
      let im_high = im_now
      let push_high = push_now
      let have_high = 1
    end

    * Next Im: a step toward the balance first, then secant steps
    * A secant step is held to 20 % and inside the bracket once both signs
    * are seen, and the bracket's own line takes over when it leaves it.
    if bisect_runs = 1
      let im_step = max(0.01, min(0.08, abs(push_now) / push_slope))
      if push_now > 0
        let im_next = im_now * (1 + im_step)
      else
        let im_next = im_now / (1 + im_step)
      end
    else
      let im_next = line_root(im_prev, push_prev, im_now, push_now)
      if (push_now - push_prev) * (im_now - im_prev) >= 0
        if push_now > 0
          let im_next = im_now * 1.2
        else
          let im_next = im_now / 1.2
        end
      end
      let im_next = max(im_now / 1.2, min(im_now * 1.2, im_next))
      if have_low * have_high > 0
        if (im_next <= min(im_low, im_high)) or (im_next >= max(im_low, im_high))
          let im_next = line_root(im_low, push_low, im_high, push_high)
        end
      end
    end
    let im_root = im_next
    let im_next = max(im_floor, min(im_ceiling, im_next))

    * Stop within the tolerance, or with no balance in range
    if (bisect_runs > 1) and (abs(im_next - im_now) < im_tolerance) and (abs(im_root - im_next) < 1e-9)
      let bisect_done = 1
    else
      if abs(im_next - im_now) < 1e-9
        echo "bisect: code $&bisect_code has no balance between 1 and 3 mA, no figures"
        let bisect_ok = 0
      end
      if bisect_runs >= run_limit
        echo "bisect: code $&bisect_code has no balance within $&run_limit runs, no figures"
        let bisect_ok = 0
      end
    end
    let im_prev = im_now
    let push_prev = push_now
    if bisect_done = 0
      let im_now = im_next
    end
  end
  if bisect_ok > 0
    let bisect_im[bisect_index] = im_next
    let bisect_amp[bisect_index] = amp_run * im_next / im_prev
    let bisect_xi[bisect_index] = xi_run
    if bisect_index = 0
      let bisect_scale = bisect_scale * im_next / im_first
    end
    echo "bisect: code $&bisect_code balances at Im $&im_next A after $&bisect_runs runs"
  end
  let bisect_index = bisect_index + 1
end
.endc
