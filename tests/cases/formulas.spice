* Known answers of the scalar measures

.include ../../benches/measure.spice
Rload node 0 1k
Vnode node 0 1

.control
op
let a = change_pct(0.3, 0.306)
let b = change_pct(0.306, 0.3)
let c = half_swing(1.0, 0.4)
let d = line_root(0, -1, 1, 1)
let e = line_root(2, 3, 1, 1)
let f = drive_level(2e-3, 50)
echo "change_up $&a"
echo "change_down $&b"
echo "half_swing $&c"
echo "root_rising $&d"
echo "root_falling $&e"
echo "drive $&f"
.endc
.end
