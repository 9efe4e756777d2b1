Ducaro amplifier negative resistance

* supply, enable and the lowest resting control level over the corners
Vdd vdd 0 {vdd}
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vctrl vctrl_drive 0 0.69
Rctrl vctrl_drive vctrl 100k

* amplifier with the bank at code 31 on both pins and the crystal's C0
Xamp xi xo vctrl en vdd 0 ducaro_amp
Xbankxi xi 0 cap_cmim w=115e-6 l=115e-6 m=1
Xbankxo xo 0 cap_cmim w=115e-6 l=115e-6 m=1
C0 xi xo 2p

* test current in place of the motional branch
Itest xo xi dc 0 ac 1

.control
set noaskquit
op
let vxi_op = v(xi)
let vxo_op = v(xo)
echo "amp_negres: XI $&vxi_op V, XO $&vxo_op V"

* Read Z between XI and XO at 40 MHz
ac lin 1 40e6 40e6
let z = v(xi) - v(xo)
let rneg_ohm = real(z)
let xneg_ohm = imag(z)
echo "amp_negres: reactance $&xneg_ohm ohm"
echo "rneg_ohm = $&rneg_ohm"
.endc
.end
