Ducaro supply current with EN low

.include $ROOT/benches/ducaro_pins.spice

.control
set noaskquit
save vdd#branch clk ready
alterparam enable=0
let idd_max = 0
let clk_max = 0
let ready_max = 0

* Read the supply from a transient, since a failed operating point would
* quietly become a transient one and leave the latches undecided.
foreach code 0 31
  foreach bit 0 1 2 3 4
    let level = code_bit($code, $bit)
    alterparam code$bit = $&level
  end
  reset
  save vdd#branch clk ready
  tran 1n 2u 0 10n
  let idd_avg = 1
  let clk_high = -1
  let ready_high = -1
  meas tran idd_avg avg vdd#branch from=1u to=2u
  meas tran clk_high max v(clk) from=1u to=2u
  meas tran ready_high max v(ready) from=1u to=2u
  if (idd_avg > 0) or (clk_high < 0) or (ready_high < 0)
    echo "idle: code $code, a measure failed, no figures"
    quit 1
  end
  let idd_ua = -idd_avg * 1e6
  echo "idle: code $code, supply $&idd_ua uA, CLK up to $&clk_high V, READY up to $&ready_high V"
  if idd_ua > idd_max
    let idd_max = idd_ua
  end
  if clk_high > clk_max
    let clk_max = clk_high
  end
  if ready_high > ready_max
    let ready_max = ready_high
  end
  destroy all
end

let idd_off_ua = idd_max
let clk_off_v = clk_max
let amp_ok_off_v = ready_max
echo "idd_off_ua = $&idd_off_ua"
echo "clk_off_v = $&clk_off_v"
echo "amp_ok_off_v = $&amp_ok_off_v"
.endc
.end
