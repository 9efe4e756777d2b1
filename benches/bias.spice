Ducaro bias start-up

* supply ramp, enable tied to the supply
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply VDD 1
* EN falls at 30 us and rises again at 40 us to show the restart
Venable enable 0 pwl(0 0 1u {vdd} 30u {vdd} 30.02u 0 40u 0 40.02u {vdd})
Renable enable EN 1k

* bias and the loop's input diode
Xbias IREF EN VDD 0 ducaro_bias
Vsense IREF load 0
Xload load load 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

.option method=gear reltol=1e-4

.control
set noaskquit
save v(VDD) v(EN) i(Vsense) i(Vsupply)
echo "bias: supply ramp to 30 us, EN off from 30 to 40 us, restart to 60 us"
tran 2n 60u 0 10n

* final current before EN falls
let final = -1
meas tran final avg i(Vsense) from=26u to=29.9u > /dev/null
meas tran early avg i(Vsense) from=20u to=22u > /dev/null
let supply_end = v(VDD)[length(v(VDD)) - 1]

* supply at 90 %
let t90 = -1
let v90 = 0.9 * supply_end
meas tran t90 when v(VDD)=$&v90 rise=1 > /dev/null

if final < 100n
  echo "bias: no reference current after the ramp, start_us not printed"
else
  let drift_pct = 100 * (final - early) / final
  echo "bias: final current $&final A, drift over the last 8 us $&drift_pct %"

* last time the current is outside 5 % of final, ramp part only
  let error_ramp = abs(i(Vsense) - final) / final * (time lt 29.9u)
  let settled = -1
  meas tran settled when error_ramp=0.05 fall=last > /dev/null
  if settled < 0
    echo "bias: current never settled within 5 %, start_us not printed"
  else
    let start_us = (settled - t90) * 1e6
    let iref_ua = final * 1e6
    echo "start_us = $&start_us"
    echo "iref_ua = $&iref_ua"
  end
end

* EN low leaves no static current and no IREF
meas tran off_supply avg i(Vsupply) from=38u to=39.9u > /dev/null
meas tran off_iref avg i(Vsense) from=38u to=39.9u > /dev/null
let off_supply_na = -off_supply * 1e9
let off_iref_na = off_iref * 1e9
echo "bias: EN low, supply current $&off_supply_na nA, IREF $&off_iref_na nA"

* restart on EN
let restart_final = -1
meas tran restart_final avg i(Vsense) from=56u to=59.9u > /dev/null
let t_enable = -1
let en_half = 0.5 * supply_end
meas tran t_enable when v(EN)=$&en_half rise=1 td=39u > /dev/null
if restart_final < 100n
  echo "bias: no reference current after EN rose"
else
  let error_restart = abs(i(Vsense) - restart_final) / restart_final * (time gt 39.9u)
  let restart_settled = -1
  meas tran restart_settled when error_restart=0.05 fall=last > /dev/null
  let restart_us = (restart_settled - t_enable) * 1e6
  let restart_match_pct = 100 * (restart_final - final) / final
  echo "bias: EN restart settles in $&restart_us us, final current off by $&restart_match_pct %"
end
.endc

.end
