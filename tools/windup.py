"""Wound-up start deck"""
import argparse
import re
import sys

WINDOW_US = 0.5

BALANCE = re.compile(
    r"xo search: balance swing (\S+) V at Im (\S+) A, VCTRL (\S+) V")

CONTROL = """.control
set noaskquit
define round_to(x, step) floor(x / step + 0.5) * step
let total = {total}u
let report = {report}u
let window = {window}u
let tiny = 1n
let im_bal = {im_bal}
let amp_bal = {amp_bal}
let rm_run = {rm}
let drive_bal_uw = round_to(1e8 * drive_level(im_bal, rm_run), 1) / 100

* Declare the values before the first analysis, which later plots would hide
foreach name vctrl_top vf_top vpk_top vrep_top xi_top ikick_now step t_done tnext tl ta tb
  let $name = 0
end
foreach name smax smin imax s_now d_now vc vfa okmin t_us
  let $name = 0
end
foreach name peak_swing peak_swing_t peak_drive peak_drive_t
  let $name = 0
end
foreach name r_swing r_vc r_vf r_drive r_ok r_peak_swing r_peak_drive r_settled r_bal settled_pct
  let $name = 0
end

{start}
* Save only the figures' nodes, after the reset, which drops the save list
save xi xo ready xd.vctrl xd.xalc.vf xxtal.m2
echo "{label}: balance {amp_bal_mv} mV at Im {im_bal_ma} mA and VCTRL {vctrl_bal} V from the xo search, drive $&drive_bal_uw uW"
echo "{label}: {total} us from Im $&ikick_now A, report every {report} us"

* Run one report step at a time
* A stop condition fires again at every step once it holds, so each one is
* deleted before the run resumes.
let step = 1
let tnext = step * report
stop when time > $&tnext
tran {step}p {total}u 0 {step}p
while t_done < total - tiny
  let tl = time[length(time) - 1]
  if tl < tnext - tiny
    echo "{label}: the run stopped at $&tl s, no figures"
    quit 1
  end

  * Track the peaks over this step
  let motional = (v(xxtal.m2) - v(xo)) / rm_run
  let ta = t_done
  while ta < tnext - tiny
    let tb = ta + window
    let smax = -1
    let smin = 2
    let imax = -1
    meas tran smax max v(xi) from=$&ta to=$&tb
    meas tran smin min v(xi) from=$&ta to=$&tb
    meas tran imax max motional from=$&ta to=$&tb
    if (smax < 0) or (smin > 1.5) or (imax < 0)
      echo "{label}: no reading from $&ta to $&tb s, no figures"
      quit 1
    end
    let s_now = 1e3 * half_swing(smax, smin)
    let d_now = 1e6 * drive_level(imax, rm_run)
    if s_now > peak_swing
      let peak_swing = s_now
      let peak_swing_t = round_to(tb * 1e6, 0.1)
    end
    if d_now > peak_drive
      let peak_drive = d_now
      let peak_drive_t = round_to(tb * 1e6, 0.1)
    end
    let ta = tb
  end

  * Report the last window of this step
  let ta = tnext - window
  let vc = -1
  let vfa = -1
  let okmin = -1
  meas tran vc avg v(xd.vctrl) from=$&ta to=$&tnext
  meas tran vfa avg v(xd.xalc.vf) from=$&ta to=$&tnext
  meas tran okmin min v(ready) from=$&ta to=$&tnext
  if (vc < 0) or (vfa < 0) or (okmin < -0.5)
    echo "{label}: no reading at $&tnext s, no figures"
    quit 1
  end
  let t_us = round_to(tnext * 1e6, 0.1)
  let r_swing = round_to(s_now, 0.1)
  let r_vc = round_to(vc, 0.001)
  let r_vf = round_to(vfa, 0.001)
  let r_drive = round_to(d_now, 0.1)
  let r_ok = round_to(okmin, 0.01)
  echo "{label}: $&t_us us, swing $&r_swing mV, VCTRL $&r_vc V, VF $&r_vf V, drive $&r_drive uW, AMP_OK at least $&r_ok V"

  * Go on to the next step
  let t_done = tnext
  if t_done < total - tiny
    delete all
    let step = step + 1
    let tnext = step * report
    if tnext < total - tiny
      stop when time > $&tnext
    end
    resume
  end
end

* Compare with the balance
let r_peak_swing = round_to(peak_swing, 0.1)
let r_peak_drive = round_to(peak_drive, 0.1)
let r_settled = round_to(s_now, 0.1)
let r_bal = round_to(1e3 * amp_bal, 0.1)
let settled_pct = round_to(100 * (s_now / (1e3 * amp_bal) - 1), 0.1)
echo "{label}: peak swing $&r_peak_swing mV at $&peak_swing_t us, limit 450 mV"
echo "{label}: peak drive $&r_peak_drive uW at $&peak_drive_t us, limit 200 uW"
echo "{label}: swing $&r_settled mV at {total} us against $&r_bal mV at balance, $&settled_pct %"
quit 0
.endc
"""

REST = """* Rest with EN high and no swing
op
let vctrl_top = v(xd.vctrl)
let vf_top = v(xd.xalc.vf)
let vpk_top = v(xd.xalc.vpk)
let xi_top = v(xi)
echo "{label}: at rest VCTRL $&vctrl_top V, VF $&vf_top V, VPK $&vpk_top V, XI $&xi_top V"
if (vctrl_top < 0.3) or (vf_top < 0.3)
  echo "{label}: the rest point is not wound up, no figures"
  quit 1
end

* Start from the rest point with the motional current at {kick} of balance
let ikick_now = {kick} * im_bal
alterparam rm = {rm}
alterparam ikick = $&ikick_now
alterparam vctrl0 = $&vctrl_top
alterparam vf0 = $&vf_top
alterparam vpk0 = $&vpk_top
alterparam xi0 = $&xi_top
reset
"""

# VPK starts at the replica level as in the xo search, since the balance
# search does not print the detector level it found.
BALANCE_START = """* Read the replica level and XI with EN high and no swing
op
let vctrl_top = v(xd.vctrl)
let vrep_top = v(xd.xalc.vrep)
let xi_top = v(xi)
echo "{label}: at rest VCTRL $&vctrl_top V, replica $&vrep_top V, XI $&xi_top V"

* Start from the balance VCTRL with the motional current at {kick} of balance
let ikick_now = {kick} * im_bal
alterparam rm = {rm}
alterparam ikick = $&ikick_now
alterparam vctrl0 = {vctrl_bal}
alterparam vf0 = {vctrl_bal}
alterparam vpk0 = $&vrep_top
alterparam xi0 = $&xi_top
reset
"""


def balance(log_text):
    """Read the balance the xo search found"""
    found = BALANCE.findall(log_text)
    if not found:
        sys.exit("{label}: the xo log has no balance")
    amp, im, vctrl = (float(value) for value in found[-1])
    return amp, im, vctrl


def deck(text, amp_bal, im_bal, vctrl_bal, settings):
    # Drop the xo control block and start VF apart from VCTRL
    start = text.index(".control\nset noaskquit")
    end = text.index(".endc\n", start) + len(".endc\n")
    body = text[:start] + "{control}" + text[end:]
    swaps = [
        ("v(xd.xalc.vf)={vctrl0}", "v(xd.xalc.vf)={vf0}"),
        (".param vctrl0=0.5", ".param vf0=0.5 vctrl0=0.5"),
    ]
    for old, new in swaps:
        if body.count(old) != 1:
            sys.exit(f"{settings.label}: '{old}' is not in the xo deck once")
        body = body.replace(old, new)
    values = dict(
        label=settings.label, total=f"{settings.us:g}", report=f"{settings.report_us:g}",
        window=WINDOW_US, rm=f"{settings.rm:g}", kick=f"{settings.kick:g}",
        step=f"{settings.step_ps:g}",
        im_bal=im_bal, amp_bal=amp_bal, vctrl_bal=round(vctrl_bal, 3),
        amp_bal_mv=round(amp_bal * 1e3, 1), im_bal_ma=round(im_bal * 1e3, 3))
    first = REST if settings.start == "rest" else BALANCE_START
    control = CONTROL.replace("{start}", first).format(**values)
    return body.replace("{control}", control)


def settings_from(argv):
    parser = argparse.ArgumentParser(description="Long whole-circuit run deck")
    parser.add_argument("source")
    parser.add_argument("log")
    parser.add_argument("target")
    parser.add_argument("--us", type=float, default=150)
    parser.add_argument("--report-us", type=float, default=5)
    parser.add_argument("--rm", type=float, default=50)
    parser.add_argument("--kick", type=float, default=0.6)
    parser.add_argument("--start", choices=["rest", "balance"], default="rest")
    parser.add_argument("--step-ps", type=float, default=62.5)
    parser.add_argument("--label", default="windup")
    settings = parser.parse_args(argv)
    settings.report_us = min(settings.report_us, settings.us)
    return settings


if __name__ == "__main__":
    settings = settings_from(sys.argv[1:])
    with open(settings.log, errors="replace") as handle:
        amp_bal, im_bal, vctrl_bal = balance(handle.read())
    with open(settings.source) as handle:
        text = handle.read()
    with open(settings.target, "w") as handle:
        handle.write(deck(text, amp_bal, im_bal, vctrl_bal, settings))
    print(f"{settings.label}: wrote {settings.target} for {settings.us:g} us from the "
          f"{settings.start} start at {settings.kick:g} of Im {im_bal * 1e3:.3f} mA, "
          f"Rm {settings.rm:g} ohm, swing {amp_bal * 1e3:.1f} mV at balance")
