Ducaro transistor balance for the model

.include $ROOT/benches/ducaro_pins.spice
.include $ROOT/benches/xi_centre.spice

.control
set noaskquit
let bisect_count = 1
let bisect_codes = vector(2)
let bisect_codes[0] = 16
.endc

.include $ROOT/benches/bisect.spice

.control
if bisect_ok = 0
  quit 1
end
let reference_im = bisect_im[0]
let reference_swing = bisect_amp[0]
let reference_centre = xo_centre
echo "model_reference: code 16 im $&reference_im swing $&reference_swing centre $&reference_centre"
.endc
.end
