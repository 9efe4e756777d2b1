Load capacitance of the ducaro trim bank at 40 MHz

.include $ROOT/benches/ducaro_pins.spice
.include $ROOT/benches/xi_centre.spice

* Drive the pins with a test current in place of the crystal. Its motional
* branch is open and its C0 is set to zero below, so Z between XI and XO
* holds only what the crystal sees as its load.
Itest xo xi dc 0 ac 1

.control
set noaskquit
save xi xo vforce#branch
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
set plates = ( xd.xbank_xi.plate0 xd.xbank_xi.plate1 xd.xbank_xi.plate2 xd.xbank_xi.plate3 xd.xbank_xi.plate4 xd.xbank_xo.plate0 xd.xbank_xo.plate1 xd.xbank_xo.plate2 xd.xbank_xo.plate3 xd.xbank_xo.plate4 )

let code = 0
while code < 32
  * set the code bits
  foreach bit 0 1 2 3 4
    let level = code_bit(code, $bit)
    alterparam code$bit = $&level
  end

  * Read the plates with EN high, because EN low takes the off plates to VSS.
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

* Find the balance swing at codes 0 and 31 with C0 in place
let steps = cl[1,31] - cl[0,30]
let cl_off_min = cl[0]
let cl_off_max = cl[31]
let monotonic = vecmin(steps) gt 0
let step_max = vecmax(steps)
alterparam enable=1
alterparam cshunt=2e-12
let bisect_count = 2
let bisect_codes = vector(2)
let bisect_codes[1] = 31
.endc

.include $ROOT/benches/bisect.spice

.control
setplot const
let c0 = 2e-12
let v0 = 0.40
let v1 = 0.46
let cl_run = vector(4) * 0 - 1
let rd_run = 0
let xd_run = 0
let rt_run = 0
let amp_run = 0
let amp_bal = 0
let im_now = 0
let v_now = 0
let rt0 = 0
let rt1 = 0
let rt2 = 0
let xd0 = 0
let xd1 = 0
let xd2 = 0
let rt3 = 0
let xd3 = 0
let xd_rm = 0
let v50 = 0
let v10 = 0
let stage = 0
let index = 0
let code = 0
let level = 0

* Read the running load at the VCTRL that balances Rm 50 and Rm 10. C0 is
* removed so that Xd is the load alone, and the Rm condition is judged on
* Rd with C0 put back across it, which is what the motional branch sees.
alterparam cshunt=0
while index < 2
  let code = bisect_codes[index]
  foreach bit 0 1 2 3 4
    let level = code_bit(code, $bit)
    alterparam code$bit = $&level
  end
  let amp_bal = bisect_amp[index]
  let im_now = bisect_im[index] * cl[code] / (cl[code] + c0 * 1e12)
  let v_now = v0
  let stage = 0
  while stage < 5
    alterparam idip = $&im_now
    alterparam vforce = $&v_now
    alterparam vctrl0 = $&v_now
    reset
    tran 62.5p 0.6u 0 62.5p
    let xmax = 0
    let xmin = 1
    meas tran xmax max v(xi) from=0.4u to=0.6u
    meas tran xmin min v(xi) from=0.4u to=0.6u
    let in_phase = (v(xi) - v(xo)) * sin(omega * time)
    let quadrature = (v(xi) - v(xo)) * cos(omega * time)
    meas tran integ_in integ in_phase from=0.4u to=0.6u
    meas tran integ_quad integ quadrature from=0.4u to=0.6u
    let amp_run = half_swing(xmax, xmin)
    let rd_run = rd_dipole(integ_in, 0.2u, im_now)
    let xd_run = xd_dipole(integ_quad, 0.2u, im_now)
    let rt_run = shunt_rd(rd_run, xd_run, omega * c0)
    echo "loadcap: code $&code, Im $&im_now A, VCTRL $&v_now V, swing $&amp_run V, Rd $&rd_run ohm, Xd $&xd_run ohm, Rd with C0 $&rt_run ohm"
    if (amp_run < 0.1) or (amp_run > 0.6)
      echo "loadcap: code $&code, swing out of range, no figures"
      quit 1
    end

    * Check that the load is capacitive
    if xd_run >= 0
      echo "loadcap: code $&code, Xd is not capacitive, no figures"
      quit 1
    end

    * Step to the VCTRL of Rm 50, then of Rm 10, and read Xd at exactly -Rm
    * on the line through the two nearest reads
    if stage = 0
      let rt0 = rt_run
      let xd0 = xd_run
      let v_now = v1
    end
    if stage = 1
      let rt1 = rt_run
      let xd1 = xd_run
      let v50 = line_root(v0, rt0 + 50, v1, rt1 + 50)
      let v_now = v50
    end
    if stage = 2
      let rt2 = rt_run
      let xd2 = xd_run
      if abs(rt0 + 50) < abs(rt1 + 50)
        let xd_rm = line_root(xd2, rt2 + 50, xd0, rt0 + 50)
      else
        let xd_rm = line_root(xd2, rt2 + 50, xd1, rt1 + 50)
      end
      let cl_run[2 * index] = load_cap(xd_rm, omega) * 1e12

      * Take the second point far enough from v50 for a usable slope
      if abs(v50 - v0) > 0.03
        let v10 = line_root(v0, rt0 + 10, v50, rt2 + 10)
      else
        let v10 = line_root(v1, rt1 + 10, v50, rt2 + 10)
      end
      let v_now = v10
    end
    if stage = 3
      let rt3 = rt_run
      let xd3 = xd_run
      if abs(rt3 + 10) < 3
        let xd_rm = line_root(xd3, rt3 + 10, xd2, rt2 + 10)
        let cl_run[2 * index + 1] = load_cap(xd_rm, omega) * 1e12
        let stage = 5
      else
        let v_now = line_root(v10, rt3 + 10, v50, rt2 + 10)
      end
    end
    if stage = 4
      let xd_rm = line_root(xd_run, rt_run + 10, xd3, rt3 + 10)
      let cl_run[2 * index + 1] = load_cap(xd_rm, omega) * 1e12
    end
    if (v_now < 0.05) or (v_now > 0.85)
      echo "loadcap: code $&code, the VCTRL for Rm is outside 0.05 to 0.85 V, no figures"
      quit 1
    end
    let im_now = im_now * amp_bal / amp_run
    let stage = stage + 1
  end
  let index = index + 1
end

* report the figures
if vecmin(cl_run) < 0
  echo "loadcap: a running read is missing, no figures"
  quit 1
end
let cl_min = min(cl_run[0], cl_run[1])
let cl_max = max(cl_run[2], cl_run[3])
let cl_0_50 = cl_run[0]
let cl_0_10 = cl_run[1]
let cl_31_50 = cl_run[2]
let cl_31_10 = cl_run[3]
echo "loadcap: running CL at code 0, Rm 50 and 10: $&cl_0_50 and $&cl_0_10 pF"
echo "loadcap: running CL at code 31, Rm 50 and 10: $&cl_31_50 and $&cl_31_10 pF"
echo "highest off plate at code $&worst_code"
echo "cl_min_pf = $&cl_min"
echo "cl_max_pf = $&cl_max"
echo "cl_off_min_pf = $&cl_off_min"
echo "cl_off_max_pf = $&cl_off_max"
echo "monotonic = $&monotonic"
echo "step_max_pf = $&step_max"
echo "plate_max_v = $&plate_max"
echo "switch_vds_max_v = $&vds_max"
.endc

.end
