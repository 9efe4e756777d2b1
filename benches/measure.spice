* Ducaro bench measures

.control
* Rd from the integral of (v(xi) - v(xo)) sin(wt) over a whole number of
* periods, with the source current im sin(wt) flowing out of XO into XI
define rd_dipole(integ, window, im) 2 * integ / (window * im)

* Xd from the same integral taken against cos(wt), negative for a
* capacitive load
define xd_dipole(integ, window, im) 2 * integ / (window * im)

* Real part of rd + j xd with a capacitance of susceptance b across it
define shunt_rd(rd, xd, b) rd / ((1 - b * xd)^2 + (b * rd)^2)

* Series load capacitance of a reactance xd at w
define load_cap(xd, w) -1 / (w * xd)

* Peak swing from the extremes of one window
define half_swing(high, low) (high - low) / 2

* Frequency offset from the times of rising crossings 1 and count
define offset_ppm(t_first, t_last, count, nominal) ((count - 1) / (t_last - t_first) / nominal - 1) * 1e6

* Change between two swings, as a share of the first
define change_pct(first, last) 100 * abs(last - first) / first

* Crystal drive level for a motional current of peak im
define drive_level(im, rm) im * im * rm / 2

* Bit k of a load code
define code_bit(code, k) floor(code / 2^k) - 2 * floor(code / 2^(k + 1))

* Root of the straight line through two points
define line_root(x0, y0, x1, y1) x0 - y0 * (x1 - x0) / (y1 - y0)
.endc
