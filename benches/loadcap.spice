Load capacitance of the ducaro trim bank at 40 MHz

.include $ROOT/benches/ducaro_pins.spice
.include $ROOT/benches/xi_centre.spice

* Drive the pins with a test current in place of the crystal. Its motional
* branch is open and its C0 is set to zero below, so Z between XI and XO
* holds only what the crystal sees as its load.
Itest xo xi dc 0 ac 1

* Twin devices: equal in a corner run, apart in a mismatch sample. A sample
* is judged on the EN-low load alone, so it leaves out the plate read and
* the running read.
Vtwin twin_g 0 0.6
Vtwin_a twin_a 0 0.6
Vtwin_b twin_b 0 0.6
Xtwin_a twin_a twin_g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
Xtwin_b twin_b twin_g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
set noaskquit
save xi xo vforce#branch vtwin_a#branch vtwin_b#branch xd.xalc.vrep
+ xd.xbank_xi.plate0 xd.xbank_xi.plate1 xd.xbank_xi.plate2 xd.xbank_xi.plate3 xd.xbank_xi.plate4
+ xd.xbank_xo.plate0 xd.xbank_xo.plate1 xd.xbank_xo.plate2 xd.xbank_xo.plate3 xd.xbank_xo.plate4
alterparam cshunt=0
let omega = 2*pi*40e6
let swing = 0.45
let cl = vector(32)
let plate_dc = vector(10)
let plate_ratio = vector(10)
let plate_max = 0
let vds_max = 0
let worst_code = 0
let twin_apart = 0
set plates = ( xd.xbank_xi.plate0 xd.xbank_xi.plate1 xd.xbank_xi.plate2 xd.xbank_xi.plate3 xd.xbank_xi.plate4 xd.xbank_xo.plate0 xd.xbank_xo.plate1 xd.xbank_xo.plate2 xd.xbank_xo.plate3 xd.xbank_xo.plate4 )

* Tell a mismatch sample from a corner run
op
let twin_apart = abs(i(vtwin_a) - i(vtwin_b)) gt 1e-6 * abs(i(vtwin_a))
destroy all

let code = 0
while code < 32
  * set the code bits
  foreach bit 0 1 2 3 4
    let level = code_bit(code, $bit)
    alterparam code$bit = $&level
  end

  * Read the plates with EN high, because EN low takes the off plates to VSS.
  * A mismatch sample leaves this read out, because its rows judge the
  * EN-low load alone.
  if twin_apart = 0
    alterparam enable=1
    reset
    op
    let index = 0
    foreach plate $plates
      let plate_dc[index] = v($plate)
      let index = index + 1
    end
    ac lin 1 40meg 40meg
    let index = 0
    foreach plate $plates
      if index < 5
        let plate_ratio[index] = mag(v($plate)/v(xi))
      else
        let plate_ratio[index] = mag(v($plate)/v(xo))
      end
      let index = index + 1
    end
    destroy all
  end

  * Read CL with EN low, the pins' own capacitance
  alterparam enable=0
  reset
  op
  ac lin 1 40meg 40meg
  let impedance = v(xi) - v(xo)
  let cl[code] = -1e12/(omega*imag(impedance))

  * The plate swing is its AC transfer from its own pin scaled to 450 mV peak, added to the bias point.
  * Only off plates are counted, because an on plate sits at VSS behind its switch.
  let index = 0
  if twin_apart
    let index = 10
  end
  while index < 10
    let bit = index - 5*floor(index/5)
    let level = code_bit(code, bit)
    if level < 0.5
      let high = plate_dc[index] + swing*plate_ratio[index]
      let low = plate_dc[index] - swing*plate_ratio[index]
      if high > plate_max
        let plate_max = high
        let worst_code = code
      end
      if high > vds_max
        let vds_max = high
      end
      if -low > vds_max
        let vds_max = -low
      end
    end
    let index = index + 1
  end

  let latest = cl[code]
  echo "code $&code: CL $&latest pF with EN low"
  destroy all
  let code = code + 1
end

* Figures of the 32 codes
let steps = cl[1,31] - cl[0,30]
let cl_off_min = cl[0]
let cl_off_max = cl[31]
let monotonic = vecmin(steps) gt 0
let step_max = vecmax(steps)
echo "highest off plate at code $&worst_code"
echo "cl_off_min_pf = $&cl_off_min"
echo "cl_off_max_pf = $&cl_off_max"
echo "monotonic = $&monotonic"
echo "step_max_pf = $&step_max"
if twin_apart = 0
  echo "plate_max_v = $&plate_max"
  echo "switch_vds_max_v = $&vds_max"
end

* Find the balance swing at codes 0 and 31 with C0 in place
alterparam enable=1
alterparam cshunt=2e-12
let bisect_count = 2
if twin_apart
  echo "loadcap: mismatch sample, running read left out"
  let bisect_count = 0
end
let bisect_codes = vector(2)
let bisect_codes[1] = 31
.endc

.include $ROOT/benches/bisect.spice

.control
setplot const
let c0 = 2e-12
let v0 = 0.40
let v1 = 0.46
let v_step = 0.12
let cl_run = vector(4) * 0 - 1
let rd_run = 0
let xd_run = 0
let rt_run = 0
let amp_run = 0
let amp_bal = 0
let im_now = 0
let v_now = 0
let v_next = 0
let rt0 = 0
let rt1 = 0
let xd0 = 0
let xd1 = 0
let xd_rm = 0
let v50 = 0
let f_now = 0
let f_prev = 0
let v_prev = 0
let xd_prev = 0
let lo_v = 0
let lo_f = 0
let hi_v = 0
let hi_f = 0
let have_lo = 0
let have_hi = 0
let found10 = 0
let stage = 0
let index = 0
let code = 0
let level = 0
let running_ok = bisect_ok

* Read the running load at the VCTRL that balances Rm 50 and Rm 10. C0 is
* removed so that Xd is the load alone, and the Rm condition is judged on
* Rd with C0 put back across it, which is what the motional branch sees.
* Two runs at 0.40 and 0.46 V give the line to Rm 50; from the Rm 50 point
* secant steps of at most v_step, kept inside a bracket once one is found,
* look for Rm 10, whose Rd flattens as the starving device cuts off.
alterparam cshunt=0
while (index < bisect_count) and (running_ok > 0)
  let code = bisect_codes[index]
  foreach bit 0 1 2 3 4
    let level = code_bit(code, $bit)
    alterparam code$bit = $&level
  end
  let amp_bal = bisect_amp[index]
  let im_now = bisect_im[index] * cl[code] / (cl[code] + c0 * 1e12)

  * Start each code from the settled start, because the last run of the
  * code before sits at a low VCTRL, whose bias levels put the next code's
  * first reads off their line
  alterparam xi0=$&start_xi
  alterparam xf0=$&start_xf
  alterparam gn0=$&start_gn
  alterparam gp0=$&start_gp
  alterparam vddi0=$&start_vddi
  let v_now = v0
  let stage = 0
  let found10 = 0
  let have_lo = 0
  let have_hi = 0
  while (stage < 8) and (found10 = 0) and (running_ok > 0)
    alterparam idip = $&im_now
    alterparam vforce = $&v_now
    alterparam vctrl0 = $&v_now
    reset
    save xi xo xd.xamp.xf xd.xamp.gn xd.xamp.gp xd.xamp.vddi
    tran $&source_step 0.6u 0 $&source_step
    let xmax = 0
    let xmin = 1
    meas tran xmax max v(xi) from=0.4u to=0.6u
    meas tran xmin min v(xi) from=0.4u to=0.6u
    let in_phase = (v(xi) - v(xo)) * sin(omega * time)
    let quadrature = (v(xi) - v(xo)) * cos(omega * time)
    meas tran integ_in integ in_phase from=0.4u to=0.6u
    meas tran integ_quad integ quadrature from=0.4u to=0.6u
    meas tran xo_centre avg v(xo) from=0.4u to=0.6u
    meas tran xf_centre avg v(xd.xamp.xf) from=0.4u to=0.6u
    meas tran gn_centre avg v(xd.xamp.gn) from=0.4u to=0.6u
    meas tran gp_centre avg v(xd.xamp.gp) from=0.4u to=0.6u
    meas tran vddi_centre avg v(xd.xamp.vddi) from=0.4u to=0.6u
    alterparam xi0=$&xo_centre
    alterparam xf0=$&xf_centre
    alterparam gn0=$&gn_centre
    alterparam gp0=$&gp_centre
    alterparam vddi0=$&vddi_centre
    let amp_run = half_swing(xmax, xmin)
    let rd_run = rd_dipole(integ_in, 0.2u, im_now)
    let xd_run = xd_dipole(integ_quad, 0.2u, im_now)
    let rt_run = shunt_rd(rd_run, xd_run, omega * c0)
    echo "loadcap: code $&code, Im $&im_now A, VCTRL $&v_now V, swing $&amp_run V, Rd $&rd_run ohm, Xd $&xd_run ohm, Rd with C0 $&rt_run ohm"
    if (amp_run < 0.1) or (amp_run > 0.6)
      echo "loadcap: code $&code, swing out of range, no running figures"
      let running_ok = 0
    end

    * Check that the load is capacitive
    if xd_run >= 0
      echo "loadcap: code $&code, Xd is not capacitive, no running figures"
      let running_ok = 0
    end

    if running_ok > 0
      if stage = 0
        let rt0 = rt_run
        let xd0 = xd_run
        let v_next = v1
      end
      if stage = 1
        let rt1 = rt_run
        let xd1 = xd_run
        let v50 = line_root(v0, rt0 + 50, v1, rt1 + 50)
        let v_next = v50
      end

      * Rm 50: Xd at exactly -50 ohm on the line through the nearer read
      if stage = 2
        if abs(rt0 + 50) < abs(rt1 + 50)
          let xd_rm = line_root(xd_run, rt_run + 50, xd0, rt0 + 50)
        else
          let xd_rm = line_root(xd_run, rt_run + 50, xd1, rt1 + 50)
        end
        let cl_run[2 * index] = load_cap(xd_rm, omega) * 1e12

        * First Rm 10 step on the line to the farther of the first two reads
        if abs(v50 - v0) > 0.03
          let v_prev = v0
          let f_prev = rt0 + 10
          let xd_prev = xd0
        else
          let v_prev = v1
          let f_prev = rt1 + 10
          let xd_prev = xd1
        end
      end

      * Rm 10: done within 3 ohm, else the next secant step
      if stage >= 2
        let f_now = rt_run + 10
        if (stage >= 3) and (abs(f_now) < 3)
          let xd_rm = line_root(xd_run, f_now, xd_prev, f_prev)
          let cl_run[2 * index + 1] = load_cap(xd_rm, omega) * 1e12
          let found10 = 1
        else
          if f_now < 0
            let lo_v = v_now
            let lo_f = f_now
            let have_lo = 1
          else
            let hi_v = v_now
            let hi_f = f_now
            let have_hi = 1
          end
          if have_lo * have_hi > 0
            let v_next = line_root(lo_v, lo_f, hi_v, hi_f)
          else
            let v_next = line_root(v_now, f_now, v_prev, f_prev)
          end
          let v_next = max(v_now - v_step, min(v_now + v_step, v_next))
          if have_lo * have_hi > 0
            if (v_next <= min(lo_v, hi_v)) or (v_next >= max(lo_v, hi_v))
              let v_next = (lo_v + hi_v) / 2
            end
          end
          let v_prev = v_now
          let f_prev = f_now
          let xd_prev = xd_run
        end
      end
      let v_now = v_next
      if (found10 = 0) and ((v_now < 0.05) or (v_now > 0.85))
        echo "loadcap: code $&code, the VCTRL for Rm is outside 0.05 to 0.85 V, no running figures"
        let running_ok = 0
      end
      let im_now = im_now * amp_bal / amp_run
    end
    let stage = stage + 1
  end
  if (found10 = 0) and (running_ok > 0)
    echo "loadcap: code $&code, no Rm 10 balance in 8 runs, no running figures"
    let running_ok = 0
  end
  let index = index + 1
end

* Running figures, left out in a mismatch sample; a corner run that misses
* them has no cl_min_pf or cl_max_pf, which fails its rows
if (bisect_count = 2) and (running_ok > 0)
  let cl_min = min(cl_run[0], cl_run[1])
  let cl_max = max(cl_run[2], cl_run[3])
  let cl_0_50 = cl_run[0]
  let cl_0_10 = cl_run[1]
  let cl_31_50 = cl_run[2]
  let cl_31_10 = cl_run[3]
  echo "loadcap: running CL at code 0, Rm 50 and 10: $&cl_0_50 and $&cl_0_10 pF"
  echo "loadcap: running CL at code 31, Rm 50 and 10: $&cl_31_50 and $&cl_31_10 pF"
  echo "cl_min_pf = $&cl_min"
  echo "cl_max_pf = $&cl_max"
end
.endc

.end
