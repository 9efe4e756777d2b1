Ducaro balance swing at codes 0 and 31

.include $ROOT/benches/ducaro_pins.spice
.include $ROOT/benches/xi_centre.spice

.control
set noaskquit
save xi xo vforce#branch xd.xalc.vrep
let bisect_count = 2
let bisect_codes = vector(2)
let bisect_codes[1] = 31
.endc

.include $ROOT/benches/bisect.spice

.control
if bisect_ok = 0
  quit 1
end
let amp_xi_min_mv = vecmin(bisect_amp) * 1e3
let amp_xi_max_mv = vecmax(bisect_amp) * 1e3
let drive_max_uw = drive_level(vecmax(bisect_im), 50) * 1e6
echo "balance: swing $&bisect_amp V at Im $&bisect_im A, codes 0 and 31"
echo "balance: XI centre $&bisect_xi V, codes 0 and 31"
echo "amp_xi_min_mv = $&amp_xi_min_mv"
echo "amp_xi_max_mv = $&amp_xi_max_mv"
echo "drive_max_uw = $&drive_max_uw"
.endc
.end
