Ducaro dipole balance over code and Rm

.include $ROOT/benches/ducaro_pins.spice
.include $ROOT/benches/xi_centre.spice

* Copies of the loop's current sources, biased from the balance run, for
* their saturation voltage. Device names inside a drawn cell change with the
* extraction, so the bench reads vdss from its own copies of the same sizes.
Vcopy_gate_n copy_gate_n 0 0.45
Vcopy_sink copy_sink 0 0.3
Xcopy_sink copy_sink copy_gate_n 0 0 sg13_lv_nmos w=16u l=8u ng=4 m=1
Vcopy_load copy_load 0 0.6
Xcopy_load copy_load copy_gate_n 0 0 sg13_lv_nmos w=14u l=8u ng=4 m=1
Vcopy_top copy_top 0 {vdd}
Vcopy_gate_p copy_gate_p 0 0.6
Vcopy_tail copy_tail 0 0.6
Xcopy_tail copy_tail copy_gate_p copy_top copy_top sg13_lv_pmos w=4u l=4u ng=1 m=1

* Codes read, code_first + k code_stride rounded for k below code_count
* The default gives codes 0, 16 and 31. make dipole-codes sets other lists
* with --at, which signoff writes ahead of these lines.
.param code_first=0 code_count=3 code_stride=15.5
.csparam code_first={code_first}
.csparam code_count={code_count}
.csparam code_stride={code_stride}

.control
set noaskquit
save xi xo vdd xd.vctrl vforce#branch xd.iref xd.xalc.vpk xd.xalc.vrep xd.xalc.vr9 xd.xalc.pb xd.xalc.cs xd.xalc.cs2
+ xd.xbank_xi.plate0 xd.xbank_xi.plate1 xd.xbank_xi.plate2 xd.xbank_xi.plate3 xd.xbank_xi.plate4
+ xd.xbank_xo.plate0 xd.xbank_xo.plate1 xd.xbank_xo.plate2 xd.xbank_xo.plate3 xd.xbank_xo.plate4
let w = 2*pi*40e6
let bisect_count = 1
let bisect_codes = vector(2)
let bisect_codes[0] = 16
let vctrl_top = 0
let v_high = 0
let v_low = 0.05
let im_bal = 0
let amp_bal = 0
let rd_run = 0
let plate_run = 0
let im_code = 0
let code_total = code_count
let codes = vector(code_total)
let index = 0
while index < code_total
  let codes[index] = floor(code_first + index * code_stride + 0.5)
  let index = index + 1
end
let rd_high = vector(code_total)
let rd_low = vector(code_total)
let amp_code = vector(code_total)
let im_codes = vector(code_total)
let load_high_pf = vector(code_total)
let load_low_pf = vector(code_total)
let c0_bench = 2p
let integ_cos = 0
let xd_run = 0
let load_run = 0
let rd_slope = 0
let load_mid_pf = 0
let rd_at_low = 0
let rd_at_high = 0
let load_at_low = 0
let load_at_high = 0
let amp_min = 10
let amp_max = 0
let drive_max = 0
let plate_max = 0
let rm_list = vector(2)
let rm_list[0] = 10
let rm_list[1] = 50
let im_a = 0
let im_b = 0
let step = 0
let index = 0
let pass = 0
let code = 0
let rest = 0
let level = 0
let target = 0
let short_high = 0
let short_low = 0
let amp_case = 0
let im_case = 0
let drive_case = 0
let xi_high = 0.5
let vds_source = vector(6)
let vdsat_source = vector(6)
let headroom_mv = vector(6)
let headroom_min_mv = 0
let xi_low = 0.5
let high_xf = 0
let high_gn = 0
let high_gp = 0
let high_vddi = 0
let low_xf = 0
let low_gn = 0
let low_gp = 0
let low_vddi = 0
let xi_centre_v = 0

* Find the top of the VCTRL range with no swing
op
let vctrl_top = v(xd.vctrl)
let v_high = vctrl_top - 0.05
echo "dipole: VCTRL rests at $&vctrl_top V with no swing, reads Rd at $&v_low and $&v_high V"
echo "dipole: codes $&codes"

.endc

.include $ROOT/benches/bisect.spice

.control
if bisect_ok = 0
  quit 1
end
let im_bal = bisect_im[0]
let amp_bal = bisect_amp[0]
let xi_centre_v = bisect_xi[0]
echo "dipole: balance swing $&amp_bal V at Im $&im_bal A, code 16, XI centre $&xi_centre_v V"

* Start both ends of the VCTRL range from the settled balance run
let xi_high = start_xi
let xi_low = start_xi
let high_xf = start_xf
let high_gn = start_gn
let high_gp = start_gp
let high_vddi = start_vddi
let low_xf = start_xf
let low_gn = start_gn
let low_gp = start_gp
let low_vddi = start_vddi

* Read the current sources' headroom in the last balance run
meas tran m_gate_n avg v(xd.iref) from=$&read_start to=$&read_end
meas tran m_gate_p avg v(xd.xalc.pb) from=$&read_start to=$&read_end
meas tran m_top avg v(vdd) from=$&read_start to=$&read_end
meas tran m_sd min v(xd.xalc.vpk) from=$&read_start to=$&read_end
meas tran m_sr min v(xd.xalc.vrep) from=$&read_start to=$&read_end
meas tran m_s9 min v(xd.xalc.vr9) from=$&read_start to=$&read_end
meas tran m_sp min v(xd.xalc.pb) from=$&read_start to=$&read_end
meas tran m_cs max v(xd.xalc.cs) from=$&read_start to=$&read_end
meas tran m_cs2 max v(xd.xalc.cs2) from=$&read_start to=$&read_end
let vds_source[0] = m_sd
let vds_source[1] = m_sr
let vds_source[2] = m_s9
let vds_source[3] = m_sp
let vds_source[4] = m_top - m_cs
let vds_source[5] = m_top - m_cs2
alter vcopy_gate_n dc = $&m_gate_n
alter vcopy_gate_p dc = $&m_gate_p
alter vcopy_sink dc = $&m_sd
alter vcopy_load dc = $&m_sp
alter vcopy_tail dc = $&m_cs
op
let vdsat_source[0] = @n.xcopy_sink.nsg13_lv_nmos[vdss]
let vdsat_source[1] = vdsat_source[0]
let vdsat_source[2] = vdsat_source[0]
let vdsat_source[3] = @n.xcopy_load.nsg13_lv_nmos[vdss]
let vdsat_source[4] = abs(@n.xcopy_tail.nsg13_lv_pmos[vdss])
let vdsat_source[5] = vdsat_source[4]
let headroom_mv = (vds_source - vdsat_source) * 1e3
echo "dipole: Vds of MSD MSR MS9 MSP MPT MPT2 $&vds_source V"
echo "dipole: Vdsat $&vdsat_source V, headroom $&headroom_mv mV"
let headroom_min_mv = vecmin(headroom_mv)

* Read Rd at both ends of the VCTRL range at each code, swing held at balance
let index = 0
while index < code_total
  let code = codes[index]
  foreach bit 0 1 2 3 4
    let level = code_bit(code, $bit)
    alterparam code$bit = $&level
  end
  let im_code = im_bal
  let pass = 0
  while pass < 4
    * Settle XI at the low end once, on the first code only
    if (pass = 2) and (index > 0)
      let pass = 3
    end
    if pass > 1
      alterparam vforce=$&v_low
      alterparam vctrl0=$&v_low
      alterparam xi0=$&xi_low
      alterparam xf0=$&low_xf
      alterparam gn0=$&low_gn
      alterparam gp0=$&low_gp
      alterparam vddi0=$&low_vddi
    else
      alterparam vforce=$&v_high
      alterparam vctrl0=$&v_high
      alterparam xi0=$&xi_high
      alterparam xf0=$&high_xf
      alterparam gn0=$&high_gn
      alterparam gp0=$&high_gp
      alterparam vddi0=$&high_vddi
    end
    alterparam idip=$&im_code
    reset
    save xi xo xd.xbank_xi.plate0 xd.xbank_xi.plate1 xd.xbank_xi.plate2 xd.xbank_xi.plate3 xd.xbank_xi.plate4 xd.xbank_xo.plate0 xd.xbank_xo.plate1 xd.xbank_xo.plate2 xd.xbank_xo.plate3 xd.xbank_xo.plate4
    + xd.xamp.xf xd.xamp.gn xd.xamp.gp xd.xamp.vddi
    tran $&source_step 0.6u 0 $&source_step
    meas tran xmax max v(xi) from=0.4u to=0.6u
    meas tran xmin min v(xi) from=0.4u to=0.6u
    let vprod = (v(xi) - v(xo)) * sin(w * time)
    meas tran integ integ vprod from=0.4u to=0.6u
    meas tran xi_centre avg v(xi) from=0.4u to=0.6u
    meas tran xo_centre avg v(xo) from=0.4u to=0.6u
    meas tran xf_centre avg v(xd.xamp.xf) from=0.4u to=0.6u
    meas tran gn_centre avg v(xd.xamp.gn) from=0.4u to=0.6u
    meas tran gp_centre avg v(xd.xamp.gp) from=0.4u to=0.6u
    meas tran vddi_centre avg v(xd.xamp.vddi) from=0.4u to=0.6u
    if pass > 1
      let xi_low = xo_centre
      let low_xf = xf_centre
      let low_gn = gn_centre
      let low_gp = gp_centre
      let low_vddi = vddi_centre
    else
      let xi_high = xo_centre
      let high_xf = xf_centre
      let high_gn = gn_centre
      let high_gp = gp_centre
      let high_vddi = vddi_centre
    end
    let amp_run = half_swing(xmax, xmin)
    let rd_run = rd_dipole(integ, 0.2u, im_code)
    echo "dipole: code $&code, Im $&im_code A, swing $&amp_run V, Rd $&rd_run ohm, XI centre $&xi_centre V"

    * Read the running load besides C0 from the same window
    let vprod_cos = (v(xi) - v(xo)) * cos(w * time)
    meas tran integ_cos integ vprod_cos from=0.4u to=0.6u
    let xd_run = xd_dipole(integ_cos, 0.2u, im_code)
    let load_run = 1e12 * (1 / (w * abs(xd_run)) - c0_bench)
    if pass = 0
      let im_code = im_code * amp_bal / amp_run
    end
    if pass = 1
      let rd_high[index] = rd_run
      let amp_code[index] = amp_run
      let im_codes[index] = im_code
      let load_high_pf[index] = load_run
      if code = 0
        foreach plate xbank_xi.plate0 xbank_xi.plate1 xbank_xi.plate2 xbank_xi.plate3 xbank_xi.plate4 xbank_xo.plate0 xbank_xo.plate1 xbank_xo.plate2 xbank_xo.plate3 xbank_xo.plate4
          meas tran plate_run max v(xd.$plate) from=0.4u to=0.6u
          if plate_run > plate_max
            let plate_max = plate_run
          end
        end
      end
    end
    if pass = 3
      let rd_low[index] = rd_run
      let load_low_pf[index] = load_run
    end
    let pass = pass + 1
  end

  * Report the Rd slope over VCTRL and the load where Rd crosses -50 ohm
  let rd_at_low = rd_low[index]
  let rd_at_high = rd_high[index]
  let load_at_low = load_low_pf[index]
  let load_at_high = load_high_pf[index]
  let rd_slope = (rd_at_high - rd_at_low) / (v_high - v_low)
  let load_mid_pf = load_at_high + (load_at_low - load_at_high) * (-50 - rd_at_high) / (rd_at_low - rd_at_high)
  echo "dipole: code $&code, Rd $&rd_at_low ohm at $&v_low V and $&rd_at_high ohm at $&v_high V, slope $&rd_slope ohm/V"
  echo "dipole: code $&code, running load $&load_at_low pF at $&v_low V and $&load_at_high pF at $&v_high V besides C0, $&load_mid_pf pF at Rd -50 ohm"
  let index = index + 1
end

* Judge Rm 10 and 50 at each code, and find the crossing where one falls outside
let index = 0
while index < code_total
  let code = codes[index]
  foreach bit 0 1 2 3 4
    let level = code_bit(code, $bit)
    alterparam code$bit = $&level
  end
  foreach rm_now 10 50
    let target = -1 * $rm_now
    let amp_case = amp_code[index]
    let im_case = im_codes[index]
    let short_high = rd_high[index] gt target
    let short_low = rd_low[index] lt target
    if short_high or short_low
      if short_high
        alterparam vforce=$&v_high
        alterparam vctrl0=$&v_high
        alterparam xi0=$&xi_high
        alterparam xf0=$&high_xf
        alterparam gn0=$&high_gn
        alterparam gp0=$&high_gp
        alterparam vddi0=$&high_vddi
        let im_a = 0.3 * im_case
        let im_b = im_case
        echo "dipole: code $&code, Rm $rm_now ohm is beyond the top of the range, finding the crossing"
      else
        alterparam vforce=$&v_low
        alterparam vctrl0=$&v_low
        alterparam xi0=$&xi_low
        alterparam xf0=$&low_xf
        alterparam gn0=$&low_gn
        alterparam gp0=$&low_gp
        alterparam vddi0=$&low_vddi
        let im_a = im_case
        let im_b = 2 * im_case
        echo "dipole: code $&code, Rm $rm_now ohm is below the bottom of the range, finding the crossing"
      end
      * The read at the balance swing already lies on one side of -Rm
      let seen_up = short_low
      let seen_down = short_high
      let step = 0
      while step < 4
        let im_case = (im_a + im_b) / 2
        alterparam idip=$&im_case
        reset
        save xi xo
        tran $&source_step 0.6u 0 $&source_step
        meas tran xmax max v(xi) from=0.4u to=0.6u
        meas tran xmin min v(xi) from=0.4u to=0.6u
        let vprod = (v(xi) - v(xo)) * sin(w * time)
        meas tran integ integ vprod from=0.4u to=0.6u
        meas tran xo_centre avg v(xo) from=0.4u to=0.6u
        alterparam xi0=$&xo_centre
        let amp_case = half_swing(xmax, xmin)
        let rd_run = rd_dipole(integ, 0.2u, im_case)
        echo "dipole: crossing search, Im $&im_case A, swing $&amp_case V, Rd $&rd_run ohm"
        if rd_run > target
          let im_b = im_case
          let seen_down = 1
        else
          let im_a = im_case
          let seen_up = 1
        end
        let step = step + 1
      end
      if (seen_up = 0) or (seen_down = 0)
        echo "dipole: code $&code, Rm $rm_now ohm has no crossing in its search range, no figures"
        quit 1
      end
    end
    let drive_case = drive_level(im_case, $rm_now)
    let amp_mv = amp_case * 1e3
    let drive_uw = drive_case * 1e6
    echo "dipole: code $&code, Rm $rm_now ohm: swing $&amp_mv mV, drive $&drive_uw uW"
    if amp_case < amp_min
      let amp_min = amp_case
    end
    if amp_case > amp_max
      let amp_max = amp_case
    end
    if drive_case > drive_max
      let drive_max = drive_case
    end
  end
  let index = index + 1
end

let amp_xi_min_mv = amp_min * 1e3
let amp_xi_max_mv = amp_max * 1e3
let drive_max_uw = drive_max * 1e6
let plate_max_v = plate_max
echo "amp_xi_min_mv = $&amp_xi_min_mv"
echo "amp_xi_max_mv = $&amp_xi_max_mv"
echo "drive_max_uw = $&drive_max_uw"
echo "plate_max_v = $&plate_max_v"
echo "headroom_min_mv = $&headroom_min_mv"
echo "xi_centre_v = $&xi_centre_v"
.endc
.end
