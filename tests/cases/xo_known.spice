* Known answers of the xo measures

Rload node 0 1k
Vnode node 0 1

.control
op
let w = 2 * pi * 40e6
let fine = trap_corrected_ppm(176.2, w, 62.5p)
let coarse = trap_corrected_ppm(-124.5, w, 250p)
let high_bit = gate_bit(1.19, 1.2, 0.6)
let low_bit = gate_bit(0, 0.01, 0.6)
let high_known = gate_unknown(1.19, 1.2, 0.6)
let low_known = gate_unknown(0, 0.01, 0.6)
let crossing = gate_unknown(0.1, 1.1, 0.6)
let unread = gate_unknown(-1, 2.4, 0.6)
let code = gate_bit(0, 0.01, 0.6) + 2 * gate_bit(0, 0.01, 0.6) + 4 * gate_bit(0, 0.01, 0.6)
let code = code + 8 * gate_bit(0, 0.01, 0.6) + 16 * gate_bit(1.19, 1.2, 0.6)
let step_kept = bounded_step(2.2, 2, 1.5)
let step_up = bounded_step(4, 2, 1.5)
let step_down = bounded_step(1, 2, 1.5)
let share = share_pct(1.08, 1.2)
let steps = vector(5) * 0 + 250p
let steps[3] = 125p
let steps[4] = 125p
let inside = vector(5) * 0 + 1
let inside[0] = 0
let taken = taken_step_ppm(steps, inside, w)
echo "corrected_fine $&fine"
echo "corrected_coarse $&coarse"
echo "bits $&high_bit $&low_bit"
echo "unknown $&high_known $&low_known $&crossing $&unread"
echo "code $&code"
echo "steps $&step_kept $&step_up $&step_down"
echo "share $&share"
echo "taken $&taken"
.endc
.end
