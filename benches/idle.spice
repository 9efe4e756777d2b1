Ducaro supply current with EN low

.include $ROOT/benches/ducaro_pins.spice

.control
set noaskquit
let idd_max = 0
let clk_max = 0
let ready_max = 0
let amp_ok_max = 0

* Run one transient with the logic, since Icarus runs once a process
* Reset, write code 0 at 50 ns, switch TRIM to 31 at 4.5 us and write it at
* 4.6 us, all with EN low. Read the supply from the transient, since a
* failed operating point would quietly become a transient one and leave the
* latches undecided.
alterparam enable=0
alterparam logic=1
alterparam reset_end=20n
alterparam code4=0
alterparam write1=50n
foreach bit 0 1 2 3 4
  alterparam next$bit=1
end
alterparam next_at=4.5u
alterparam write2=4.6u
reset
save vdd#branch clk ready xd.amp_ok
tran 1n 8.5u 0 10n

* Read each code over its last 2 us
let k = 0
foreach code 0 31
  let t1 = 2u + k * 4.5u
  let t2 = t1 + 2u
  let idd_avg = 1
  let clk_high = -1
  let ready_high = -1
  let amp_ok_high = -1
  meas tran idd_avg avg vdd#branch from=$&t1 to=$&t2
  meas tran clk_high max v(clk) from=$&t1 to=$&t2
  meas tran ready_high max v(ready) from=$&t1 to=$&t2
  meas tran amp_ok_high max v(xd.amp_ok) from=$&t1 to=$&t2
  if (idd_avg > 0) or (clk_high < 0) or (ready_high < 0) or (amp_ok_high < 0)
    echo "idle: code $code, a measure failed, no figures"
    quit 1
  end
  let idd_ua = -idd_avg * 1e6
  echo "idle: code $code, supply $&idd_ua uA, CLK up to $&clk_high V, READY up to $&ready_high V, AMP_OK up to $&amp_ok_high V"
  if idd_ua > idd_max
    let idd_max = idd_ua
  end
  if clk_high > clk_max
    let clk_max = clk_high
  end
  if ready_high > ready_max
    let ready_max = ready_high
  end
  if amp_ok_high > amp_ok_max
    let amp_ok_max = amp_ok_high
  end
  let k = k + 1
end

let idd_off_ua = idd_max
let clk_off_v = clk_max
let ready_off_v = ready_max
let amp_ok_off_v = amp_ok_max
echo "idd_off_ua = $&idd_off_ua"
echo "clk_off_v = $&clk_off_v"
echo "ready_off_v = $&ready_off_v"
echo "amp_ok_off_v = $&amp_ok_off_v"
.endc
.end
