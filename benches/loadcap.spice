Load capacitance of the ducaro trim bank at 40 MHz

.include $ROOT/spice/ducaro.spice

.param code0=0 code1=0 code2=0 code3=0 code4=0

* supply and static controls
Vdd vdd 0 {vdd}
* The amplifier is disabled, so Z holds the pins' own capacitance. Its
* reactive part when running moves the clock, which xo includes.
Ven en_drive 0 0
Ren en_drive en 1k
Vrst rst_drive 0 {vdd}
Rrst rst_drive rst_n 1k
Vwe we_drive 0 0
Rwe we_drive trim_we 1k

* trim code
Vtrim0 trim0_drive 0 {vdd*code0}
Rtrim0 trim0_drive trim0 1k
Vtrim1 trim1_drive 0 {vdd*code1}
Rtrim1 trim1_drive trim1 1k
Vtrim2 trim2_drive 0 {vdd*code2}
Rtrim2 trim2_drive trim2 1k
Vtrim3 trim3_drive 0 {vdd*code3}
Rtrim3 trim3_drive trim3 1k
Vtrim4 trim4_drive 0 {vdd*code4}
Rtrim4 trim4_drive trim4 1k

Xdut vdd 0 xi xo en rst_n trim4 trim3 trim2 trim1 trim0 trim_we clk ready ducaro

* next-stage loads
Cclk clk 0 100f
Cready ready 0 20f

* Drive the pins with a test current in place of the crystal. Its motional branch and C0 are left out,
* so Z between XI and XO holds only what the crystal sees as its load.
Itest xo xi dc 0 ac 1

.control
let omega = 2*pi*40e6
let swing = 0.45
let cl = vector(32)
let plate_dc = vector(10)
let plate_max = 0
let vds_max = 0
let worst_code = 0
set plates = ( xdut.xbank_xi.plate0 xdut.xbank_xi.plate1 xdut.xbank_xi.plate2 xdut.xbank_xi.plate3 xdut.xbank_xi.plate4 xdut.xbank_xo.plate0 xdut.xbank_xo.plate1 xdut.xbank_xo.plate2 xdut.xbank_xo.plate3 xdut.xbank_xo.plate4 )

let code = 0
while code < 32
  * set the code bits
  let rest = code
  foreach bit 0 1 2 3 4
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    alterparam code$bit = $&level
  end
  reset

  * keep the plate bias points
  op
  let index = 0
  foreach plate $plates
    let plate_dc[index] = v($plate)
    let index = index + 1
  end

  * load capacitance between the pins
  ac lin 1 40meg 40meg
  let impedance = v(xi) - v(xo)
  let cl[code] = -1e12/(omega*imag(impedance))

  * The plate swing is the AC transfer from its own pin scaled to 450 mV peak, added to the bias point.
  * Only off plates are counted, because an on plate sits at VSS behind its switch.
  let index = 0
  foreach plate $plates
    let bit = index - 5*floor(index/5)
    let level = floor(code/2^bit) - 2*floor(code/2^(bit+1))
    if level < 0.5
      if index < 5
        let ratio = mag(v($plate)/v(xi))
      else
        let ratio = mag(v($plate)/v(xo))
      end
      let high = plate_dc[index] + swing*ratio
      let low = plate_dc[index] - swing*ratio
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
  echo "code $&code: CL $&latest pF"
  destroy all
  let code = code + 1
end

* report the figures
let steps = cl[1,31] - cl[0,30]
let cl_min = cl[0]
let cl_max = cl[31]
let monotonic = vecmin(steps) gt 0
let step_max = vecmax(steps)
echo "highest off plate at code $&worst_code"
echo "cl_min_pf = $&cl_min"
echo "cl_max_pf = $&cl_max"
echo "monotonic = $&monotonic"
echo "step_max_pf = $&step_max"
echo "plate_max_v = $&plate_max"
echo "switch_vds_max_v = $&vds_max"
.endc

.end
