"""Wound-up start deck from the xo deck"""
import sys

TOTAL_US = 150


def edit(text):
    swaps = [
        ("let vctrl_top = v(xd.vctrl)\n",
         "let vctrl_top = v(xd.vctrl)\nlet vf_top = v(xd.xalc.vf)\n"),
        ("let ikick_now = 0.975 * im_bal", "let ikick_now = 0.6 * im_bal"),
        ("alterparam vctrl0=$&vctrl_bal", "alterparam vctrl0=$&vctrl_top\nalterparam vf0=$&vf_top"),
        ("v(xd.xalc.vf)={vctrl0}", "v(xd.xalc.vf)={vf0}"),
        ("  alterparam vctrl0 = $&v_now", "  alterparam vctrl0 = $&v_now\n  alterparam vf0 = $&v_now"),
        (".param vctrl0=0.5", ".param vf0=0.5 vctrl0=0.5"),
        ("save xi xo clk ready vdd xd.vctrl", "save xi xo clk ready vdd xd.xalc.vf xxtal.m2 xd.vctrl"),
    ]
    for old, new in swaps:
        if old not in text:
            sys.exit(f"windup: '{old.strip()}' not found in the xo deck")
        text = text.replace(old, new, 1)

    # Replace the 10 us run and its reads with the long run and a report every 5 us
    start = text.index("tran 62.5p 10u 0 62.5p")
    report = f"""echo "windup: VCTRL $&vctrl_top V and VF $&vf_top V at the start, balance VCTRL $&vctrl_bal V, swing $&amp_bal V"
tran 62.5p {TOTAL_US}u 0 62.5p
let tend = 5u
while tend < {TOTAL_US + 1}u
  let t1 = tend - 0.25u
  meas tran smax max v(xi) from=$&t1 to=$&tend
  meas tran smin min v(xi) from=$&t1 to=$&tend
  meas tran vc avg v(xd.vctrl) from=$&t1 to=$&tend
  meas tran vfa avg v(xd.xalc.vf) from=$&t1 to=$&tend
  meas tran okmin min v(ready) from=$&t1 to=$&tend
  let motional = (v(xxtal.m2) - v(xo)) / 50
  meas tran imax max motional from=$&t1 to=$&tend
  let swing_mv = 1e3 * half_swing(smax, smin)
  let drive_uw = 1e6 * drive_level(imax, 50)
  let tnow = tend * 1e6
  echo "windup: $&tnow us, swing $&swing_mv mV, VCTRL $&vc V, VF $&vfa V, drive $&drive_uw uW, AMP_OK at least $&okmin V"
  let tend = tend + 5u
end
.endc
.end
"""
    return text[:start] + report


if __name__ == "__main__":
    source, target = sys.argv[1], sys.argv[2]
    with open(source) as handle:
        deck = handle.read()
    with open(target, "w") as handle:
        handle.write(edit(deck))
    print(f"windup: wrote {target}")
