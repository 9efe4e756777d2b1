Ducaro small-signal negative resistance

.include $ROOT/benches/ducaro_pins.spice

* test current in place of the motional branch, C0 kept
Itest xo xi dc 0 ac 1

.control
set noaskquit

* Set code 31
foreach bit 0 1 2 3
  alterparam code$bit=1
end
reset

* Check the bias point at full current
op
let iref_v = v(xd.iref)
let vctrl_op = v(xd.vctrl)
let idd_op = -i(vdd) * 1e3
echo "negres: VCTRL $&vctrl_op V, supply $&idd_op mA, IREF node $&iref_v V"
if vctrl_op < 0.6
  echo "negres: the loop is not at full current, no figure"
  quit 1
end

* Read Z between XI and XO at 40 MHz
ac lin 1 40e6 40e6
let z = v(xi) - v(xo)
let rneg_ohm = real(z)
let xneg_ohm = imag(z)
echo "negres: reactance $&xneg_ohm ohm"
echo "rneg_ohm = $&rneg_ohm"
.endc
.end
