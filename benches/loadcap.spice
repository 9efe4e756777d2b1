Load capacitance of the ducaro trim bank at 40 MHz

.include $ROOT/benches/ducaro_pins.spice

* Drive the pins with a test current in place of the crystal. Its motional
* branch is open and its C0 is set to zero below, so Z between XI and XO
* holds only what the crystal sees as its load.
Itest xo xi dc 0 ac 1

.control

* Disable the amplifier, so Z holds the pins' own capacitance. Its reactive
* part when running moves the clock, which xo includes.
alterparam enable=0
alterparam cshunt=0
let omega = 2*pi*40e6
let swing = 0.45
let cl = vector(32)
let plate_dc = vector(10)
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
    let level = code_bit(code, bit)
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
