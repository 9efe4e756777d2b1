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
let g = code_bit(22, 0)
let h = code_bit(22, 1)
let i = code_bit(22, 4)
let j = code_bit(31, 3)
echo "change_up $&a"
echo "change_down $&b"
echo "half_swing $&c"
echo "root_rising $&d"
echo "root_falling $&e"
echo "drive $&f"
echo "bits_22 $&g $&h $&i"
echo "bit3_31 $&j"
.endc
.end
