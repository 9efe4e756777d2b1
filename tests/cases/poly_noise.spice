Kit poly resistor noise against 4kTR

.lib cornerRES.lib res_typ
.temp 27
* Probe each resistor alone, rhigh, rppd and an ideal one
Ih 0 h dc 0 ac 1
Xh h 0 0 rhigh w=0.5e-6 l=10e-6 m=1 b=0
Ip 0 p dc 0 ac 1
Xp p 0 0 rppd w=0.5e-6 l=10e-6 m=1 b=0
Ii 0 i dc 0 ac 1
Ri i 0 10k
.control
* Declare the readings before the first analysis, which later plots would hide
let kt4 = 4 * 1.380649e-23 * 300.15
foreach name r_h r_p r_i e_h e_p e_i
  let $name = 0
end

* Read each resistance at 100 kHz, then its output noise
ac lin 1 1e5 1e5
let r_h = real(v(h))
let r_p = real(v(p))
let r_i = real(v(i))
noise v(h) Ih lin 2 1e5 2e5
setplot noise1
let e_h = onoise_spectrum[0]
noise v(p) Ip lin 2 1e5 2e5
setplot noise3
let e_p = onoise_spectrum[0]
noise v(i) Ii lin 2 1e5 2e5
setplot noise5
let e_i = onoise_spectrum[0]
setplot const
let ratio_h = e_h^2 / (kt4 * r_h)
let ratio_p = e_p^2 / (kt4 * r_p)
let ratio_i = e_i^2 / (kt4 * r_i)
echo "noise_ratio_rhigh $&ratio_h"
echo "noise_ratio_rppd $&ratio_p"
echo "noise_ratio_ideal $&ratio_i"
.endc
.end
