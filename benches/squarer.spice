Ducaro clock squarer duty cycle and start-up

.param freq=40e6 period={1/freq} rsrc=500 cpin=17p
.param boost={sqrt(1 + (2*3.14159265*freq*rsrc*cpin)**2)}
.csparam vdd={vdd}
.csparam period={period}

* Supply ramp from 0 V in 1 us
Vramp vramp 0 pwl(0 0 1u {vdd})

* XO level from a self-biased kit inverter
XMPT xt xt vramp vramp sg13_lv_pmos w=5u l=0.5u ng=1 m=1
XMNT xt xt 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
Exo xo 0 xt 0 1

* Crystal pin behind its output resistance and pin capacitance
* The source is raised by boost so that the pin itself swings by amp.
.subckt xo_pin xo pin amp=0.25
Vsig drive xo sin(0 {amp*boost} {freq})
Rout drive pin {rsrc}
Cpin pin 0 {cpin}
.ends

* Squarer with its own supply sense, EN held high, and rated load
.subckt squarer_case vramp xo clk amp=0.25
Xpin xo in xo_pin amp={amp}
Vsense vramp vdd 0
Ren vramp en 1k
Xdut in clk vdd 0 en ducaro_squarer
Cload clk 0 100f
.ends

X200 vramp xo clk200 squarer_case amp=0.200
X230 vramp xo clk230 squarer_case amp=0.230
X250 vramp xo clk250 squarer_case amp=0.250
X325 vramp xo clk325 squarer_case amp=0.325
X450 vramp xo clk450 squarer_case amp=0.450

.control
save clk200 clk230 clk250 clk325 clk450 v.x325.vsense#branch
echo "running 2.5 us with the supply ramp"
tran 10p 2.5u 0 100p

* Resample on a uniform 10 ps grid
linearize
let step = time[1] - time[0]
let per = floor(period / step + 0.5)
let n = length(time)
let vth = vdd / 2

* Supply current over the last 20 periods
let ilast = n - 20 * per
let idd = mean(v.x325.vsense#branch[ilast, n - 1]) * 1e6

* Duty and start-up at each amplitude
let t90 = 0.9e-6
let first = floor(t90 / step + 0.5)
let windows = floor((n - 1 - first) / per)
let duty_min = 100
let duty_max = 0
let start_max = 0
let start_ok = 1
foreach amp 200 230 250 325 450
  let hi = v(clk$amp) gt vth
  let duty = 100 * mean(hi[ilast, n - 1])

  * Find the last one-period window after 90% supply that misses 45 to 55%
  let last_bad = -1
  let j = 0
  while j < windows
    let i1 = first + j * per
    let i2 = i1 + per - 1
    let win = 100 * mean(hi[i1, i2])
    let rises = per * mean((hi[i1 + 1, i2 + 1] - hi[i1, i2]) gt 0.5)
    if (rises <> 1) or (win < 45) or (win > 55)
      let last_bad = j
    end
    let j = j + 1
  end

  * Time the rising edge that opens the good run
  let j0 = last_bad + 1
  if j0 > windows - 20
    echo "squarer at $amp mV: no settled clock"
    let start = -1
  else
    let i1 = first + j0 * per
    let i2 = i1 + per - 1
    let edge = (hi[i1 + 1, i2 + 1] - hi[i1, i2]) gt 0.5
    let t_edge = mean(edge * time[i1 + 1, i2 + 1]) / mean(edge)
    let start = (t_edge - t90) * 1e6
  end
  echo "squarer at $amp mV: duty $&duty %, start $&start us"

  if $amp = 200
    let duty_200 = duty
  end
  if $amp = 230
    let duty_230 = duty
  end
  if $amp >= 250
    let duty_min = min(duty_min, duty)
    let duty_max = max(duty_max, duty)
    if start < 0
      let start_ok = 0
    end
    let start_max = max(start_max, start)
  end
end

echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
echo "duty_200mv_pct = $&duty_200"
echo "duty_230mv_pct = $&duty_230"
if start_ok
  echo "start_us = $&start_max"
end
echo "idd_ua = $&idd"
.endc
.end
