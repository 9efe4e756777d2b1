"""Ducaro oscillator model."""

import math
from dataclasses import dataclass

import numpy as np

# Bench crystal, Butterworth-Van Dyke
FREQUENCY = 40e6
OMEGA = 2 * math.pi * FREQUENCY
C1 = 4e-15
C0 = 2e-12
L1 = 1 / (OMEGA**2 * C1)

# Code range of the load bank
CODES = np.arange(32)
RM_RANGE = (10.0, 50.0)

# Scales of the local fits: 10 % of motional current, 50 mV of VCTRL
IM_SCALE = 0.1
V_SCALE = 0.05
NEAREST = 4


class FitError(ValueError):
    pass


@dataclass
class DipoleRead:
    code: int
    vctrl: float
    im: float
    swing: float
    rd: float
    xd: float


@dataclass
class Balance:
    code: int
    rm: float
    vctrl: float
    im: float
    swing: float
    xd: float
    rd_im: float
    rd_v: float
    swing_im: float
    swing_v: float


@dataclass
class Filter:
    rz: float
    cz: float
    go: float
    cp: float


@dataclass
class Transconductor:
    gm: float
    pole_hz: float


# Crystal drive level for a motional current of peak im
def drive_level(im, rm):
    return im * im * rm / 2


# Envelope of the motional current, dIm/dt = Im (|Rd| - Rm) / (2 L1), Rd negative
def envelope_rate(im, rd, rm):
    return im * (-rd - rm) / (2 * L1)


# Growth rate of a motional branch on the circuit's real part re_z. The third
# overtone of an AT-cut blank has about the fundamental's L1 and C1 / 9.
def growth_rate(re_z, resistance, inductance=L1):
    return (-re_z - resistance) / (2 * inductance)


# Oscillation frequency with the circuit's reactance xd across the motional
# branch, equation (2.22) of the integrated quartz oscillator thesis
def oscillation_frequency(xd):
    omega = -xd / (2 * L1) + math.sqrt(xd * xd / (4 * L1 * L1) + OMEGA * OMEGA)
    return omega / (2 * math.pi)


def pulling_ppm(xd):
    return (oscillation_frequency(xd) / FREQUENCY - 1) * 1e6


# Pulling from a load capacitance, C1 / (2 (C0 + CL))
def pulling_from_load(cl):
    return 1e6 * C1 / (2 * (C0 + cl))


# Load capacitance besides C0 for a reactance that includes C0
def running_load(xd):
    return -1 / (OMEGA * xd) - C0


# Reactance of C0 plus a load capacitance
def load_reactance(cl):
    return -1 / (OMEGA * (C0 + cl))


# Value and slopes of one quantity at (im, vctrl), from the nearest reads
def plane(reads, quantity, im, vctrl):
    if len(reads) < 3:
        raise FitError(f"a plane needs three reads, got {len(reads)}")
    distance = [((r.im / im - 1) / IM_SCALE) ** 2 + ((r.vctrl - vctrl) / V_SCALE) ** 2 for r in reads]
    order = np.argsort(distance)[:NEAREST]
    rows = []
    values = []
    for index in order:
        weight = 1 / math.sqrt(distance[index] + 0.05)
        read = reads[index]
        rows.append([weight, weight * (read.im / im - 1), weight * (read.vctrl - vctrl) / V_SCALE])
        values.append(weight * getattr(read, quantity))
    rows = np.array(rows)
    singular = np.linalg.svd(rows, compute_uv=False)
    if singular[-1] < 1e-3 * singular[0]:
        raise FitError(f"the reads near {im * 1e3:.3f} mA and {vctrl:.3f} V do not span both current and VCTRL")
    solution = np.linalg.lstsq(rows, np.array(values), rcond=None)[0]
    return solution[0], solution[1] / im, solution[2] / V_SCALE


# Dipole balance: the swing at the detector's balance and Rd equal to -Rm,
# solved on planes fitted around the estimate, three times over
def balance(reads, swing, rm, im, vctrl):
    code = reads[0].code
    for _ in range(3):
        s0, s_im, s_v = plane(reads, "swing", im, vctrl)
        r0, r_im, r_v = plane(reads, "rd", im, vctrl)
        matrix = np.array([[s_im, s_v], [r_im, r_v]])
        if abs(np.linalg.det(matrix)) < 1e-9 * abs(s_im * r_v):
            raise FitError(f"code {code}, Rm {rm:g} ohm: swing and Rd do not separate current from VCTRL")
        step_im, step_v = np.linalg.solve(matrix, [swing - s0, -rm - r0])
        im += step_im
        vctrl += step_v
        if im <= 0:
            raise FitError(f"code {code}, Rm {rm:g} ohm: the balance needs a negative current")
    s0, s_im, s_v = plane(reads, "swing", im, vctrl)
    r0, r_im, r_v = plane(reads, "rd", im, vctrl)
    x0 = plane(reads, "xd", im, vctrl)[0]
    return Balance(code, rm, vctrl, im, swing, x0, r_im, r_v, s_im, s_v)


# Balance at a code read at two VCTRL and one current. Each read is moved to
# the swing along slopes in current taken from the neighbouring codes, and Rd
# is then a straight line in VCTRL.
def line_balance(reads, swing, rm, rd_im, swing_im):
    first, second = reads[0], reads[1]
    if abs(first.vctrl - second.vctrl) < 1e-3:
        raise FitError(f"code {first.code}: the two reads share one VCTRL")
    points = []
    for read in (first, second):
        im = read.im + (swing - read.swing) / swing_im
        points.append((read.vctrl, im, read.rd + rd_im * (im - read.im), read.xd))
    (v_a, im_a, rd_a, xd_a), (v_b, im_b, rd_b, xd_b) = points
    share = (-rm - rd_a) / (rd_b - rd_a)
    rd_v = (rd_b - rd_a) / (v_b - v_a)
    swing_v = (second.swing - first.swing) / (v_b - v_a)
    return Balance(
        first.code,
        rm,
        v_a + share * (v_b - v_a),
        im_a + share * (im_b - im_a),
        swing,
        xd_a + share * (xd_b - xd_a),
        rd_im,
        rd_v,
        swing_im,
        swing_v,
    )


# Swing where Rd meets -Rm with VCTRL held at one end of its range
def swing_at_limit(item, rm, vctrl):
    step_v = vctrl - item.vctrl
    step_im = (item.rm - rm - item.rd_v * step_v) / item.rd_im
    return item.swing + item.swing_im * step_im + item.swing_v * step_v, item.im + step_im


# Quantity over the 32 codes through its values at two or three codes
def over_codes(values):
    codes = sorted(values)
    if len(codes) < 2:
        raise FitError("a code curve needs two codes or more")
    coefficients = np.polyfit(codes, [values[c] for c in codes], len(codes) - 1)
    return np.polyval(coefficients, CODES)


# Regulated swing and drive over every code and Rm 10 to 50 ohm
def amplitude_grid(balances, swing, vctrl_range, rm_steps=9):
    low, high = vctrl_range
    rm_values = np.linspace(RM_RANGE[0], RM_RANGE[1], rm_steps)
    by_rm = {}
    for rm in RM_RANGE:
        picked = {b.code: b for b in balances if b.rm == rm}
        by_rm[rm] = picked
    vctrl = {rm: over_codes({c: b.vctrl for c, b in by_rm[rm].items()}) for rm in RM_RANGE}
    im = {rm: over_codes({c: b.im for c, b in by_rm[rm].items()}) for rm in RM_RANGE}
    swings = np.zeros((len(CODES), rm_steps))
    drives = np.zeros((len(CODES), rm_steps))
    controls = np.zeros((len(CODES), rm_steps))
    for code in CODES:
        nearest = min(by_rm[RM_RANGE[1]], key=lambda c: abs(c - code))
        for column, rm in enumerate(rm_values):
            share = (rm - RM_RANGE[0]) / (RM_RANGE[1] - RM_RANGE[0])
            v_now = vctrl[RM_RANGE[0]][code] + share * (vctrl[RM_RANGE[1]][code] - vctrl[RM_RANGE[0]][code])
            im_now = im[RM_RANGE[0]][code] + share * (im[RM_RANGE[1]][code] - im[RM_RANGE[0]][code])
            swing_now = swing
            if v_now < low or v_now > high:
                item = by_rm[RM_RANGE[0] if v_now < low else RM_RANGE[1]][nearest]
                v_now = min(max(v_now, low), high)
                swing_now, im_now = swing_at_limit(item, rm, v_now)
            swings[code, column] = swing_now
            drives[code, column] = drive_level(im_now, rm)
            controls[code, column] = v_now
    return rm_values, swings, drives, controls


# Quantity over the 32 codes on the least-squares line through its reads
def line_over_codes(values):
    codes = sorted(values)
    if len(codes) < 2:
        raise FitError("a code line needs two codes or more")
    coefficients = np.polyfit(codes, [values[c] for c in codes], 1)
    return np.polyval(coefficients, CODES)


# Pulling over the 32 codes from the balance reactance at each Rm
# The load takes a line, not a curve through its three reads. The bank is
# binary weighted, and the dipole over all 32 codes at tt put code 16 within
# 0.02 pF of the line through codes 0 and 31, while the model's own code 16
# reads sit up to 0.18 pF off it, and a curve carries that into every code.
def pulling_curves(balances):
    curves = {}
    for rm in RM_RANGE:
        total = {b.code: C0 + running_load(b.xd) for b in balances if b.rm == rm}
        loads = line_over_codes(total) - C0
        curves[rm] = np.array([pulling_ppm(load_reactance(cl)) for cl in loads])
    return curves


# Detector balance and swing-to-current gain from two held runs
def detector_balance(first, second):
    (swing_a, push_a), (swing_b, push_b) = first, second
    if swing_a == swing_b:
        raise FitError("the two detector runs have the same swing")
    gm = -(push_b - push_a) / (swing_b - swing_a)
    if gm <= 0:
        raise FitError(f"the loop current does not fall as the swing rises ({gm:.3g} A/V)")
    root = swing_a + push_a / gm
    span = abs(swing_b - swing_a)
    if root < min(swing_a, swing_b) - span or root > max(swing_a, swing_b) + span:
        raise FitError(f"the detector balance {root * 1e3:.1f} mV lies far outside its two runs")
    return root, gm


# Loop filter from the admittance at VCTRL, Y = Go + s Cp + s CZ / (1 + s RZ CZ).
# Rearranged as Y = Go + s c - s tau Y - s^2 b, the fit is linear in Go, c,
# tau and b, which gives the start of a least-squares fit on Y itself.
def fit_filter(frequencies, admittances):
    frequencies = np.asarray(frequencies)
    admittances = np.asarray(admittances)
    rows = []
    values = []
    for f, y in zip(frequencies, admittances):
        w = 2 * math.pi * f
        weight = 1 / abs(y)
        rows.append([weight, 0, weight * w * y.imag, -weight * w * w])
        values.append(weight * y.real)
        rows.append([0, weight * w, -weight * w * y.real, 0])
        values.append(weight * y.imag)
    rows = np.array(rows)
    scale = np.linalg.norm(rows, axis=0)
    go, c, tau, b = np.linalg.lstsq(rows / scale, np.array(values), rcond=None)[0] / scale
    cp = max(b / tau, 0.0) if tau > 1e-12 else 0.0
    cz = c - go * tau - cp
    rz = max(tau, 0.0) / cz if cz > 0 else 0.0
    starts = [Filter(rz, cz, go, cp)]

    # Second start read off the sweep: Go and CZ at its bottom, RZ from the
    # highest real part, Cp at its top
    w_low = 2 * math.pi * frequencies[0]
    w_high = 2 * math.pi * frequencies[-1]
    go_read = admittances[0].real
    excess = admittances.real.max() - go_read
    starts.append(
        Filter(1 / excess if excess > 0 else 1.0, admittances[0].imag / w_low, go_read, admittances[-1].imag / w_high)
    )

    best = None
    for start in starts:
        if min(start.go, start.cz) <= 0:
            continue
        fitted = refine_filter(start, frequencies, admittances)
        error = filter_misfit(fitted, frequencies, admittances)
        if best is None or error < best[0]:
            best = (error, fitted)
    if best is None:
        raise FitError("the filter fit finds no positive conductance and capacitance")
    return best[1]


def filter_misfit(item, frequencies, admittances):
    return float(np.max(np.abs(filter_admittance(item, frequencies) / admittances - 1)))


# Damped Gauss-Newton steps on the logarithms of the four parts
def refine_filter(item, frequencies, admittances):
    floor = np.array([1e-15, 1e-16, 1e-16, 1e-3])
    params = np.log(np.maximum([item.go, item.cp, item.cz, item.rz], floor))

    def residual(p):
        go, cp, cz, rz = np.exp(p)
        ratio = filter_admittance(Filter(rz, cz, go, cp), frequencies) / admittances - 1
        return np.concatenate([ratio.real, ratio.imag])

    damping = 1e-3
    current = residual(params)
    for _ in range(200):
        jacobian = np.empty((len(current), 4))
        for k in range(4):
            shifted = params.copy()
            shifted[k] += 1e-6
            jacobian[:, k] = (residual(shifted) - current) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        step = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
        trial = residual(params + step)
        if trial @ trial < current @ current:
            params = params + step
            current = trial
            damping = max(damping / 3, 1e-9)
            if np.max(np.abs(step)) < 1e-9:
                break
        else:
            damping *= 4
            if damping > 1e9:
                break
    go, cp, cz, rz = np.exp(params)
    return Filter(rz, cz, go, cp)


def filter_admittance(item, f):
    s = 2j * math.pi * np.asarray(f)
    return item.go + s * item.cp + s * item.cz / (1 + s * item.rz * item.cz)


# Transconductor gain and pole from its AC reads, Gm / (1 + j f / fp)
def fit_transconductor(frequencies, gains, gm_static):
    low = gains[0]
    poles = []
    for f, g in zip(frequencies, gains):
        excess = low / g - 1
        if 0.05 < abs(excess) < 3 and excess.imag > 0:
            poles.append(f / excess.imag)
    pole = float(np.median(poles)) if poles else math.inf
    return Transconductor(gm_static, pole)


# Plant from VCTRL to the swing, polynomials in s, highest power first.
# The motional current grows at g per volt of VCTRL and decays at p by its own
# compression, and VCTRL moves the swing at once by swing_v (the fast path).
def plant(item):
    growth = -item.im * item.rd_v / (2 * L1)
    pole = item.im * item.rd_im / (2 * L1)
    numerator = [item.swing_v, item.swing_v * pole + item.swing_im * growth]
    return numerator, [1.0, pole]


# Zero of the plant, right half plane when positive
def plant_zero(item):
    numerator = plant(item)[0]
    return -numerator[1] / numerator[0]


def filter_impedance(item):
    numerator = [item.rz * item.cz, 1.0]
    denominator = np.polyadd(np.polymul([item.cp, item.go], [item.rz * item.cz, 1.0]), [item.cz, 0.0])
    return numerator, list(denominator)


def transconductor(item):
    if math.isinf(item.pole_hz):
        return [item.gm], [1.0]
    return [item.gm], [1 / (2 * math.pi * item.pole_hz), 1.0]


# Loop gain swing to swing, broken at the detector
def loop_gain(item, loop_filter, gm):
    numerator = [1.0]
    denominator = [1.0]
    for part in (plant(item), filter_impedance(loop_filter), transconductor(gm)):
        numerator = np.polymul(numerator, part[0])
        denominator = np.polymul(denominator, part[1])
    return numerator, denominator


# Phase margin and frequency at each unity-gain crossing of the loop
def crossings(numerator, denominator):
    frequencies = np.logspace(-3, 9, 24001)
    s = 2j * math.pi * frequencies
    gain = np.polyval(numerator, s) / np.polyval(denominator, s)
    if gain[0].real <= 0:
        raise FitError("the loop feeds back with the wrong sign at low frequency")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    above = magnitude > 1
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        low, high = np.log(magnitude[index]), np.log(magnitude[index + 1])
        share = low / (low - high)
        f = math.exp(math.log(frequencies[index]) + share * math.log(frequencies[index + 1] / frequencies[index]))
        found.append((180 + phase[index] + share * (phase[index + 1] - phase[index]), f))
    if not found:
        raise FitError("the loop gain never crosses unity between 1 mHz and 1 GHz")
    return found


# Lowest phase margin over the crossings
def phase_margin(numerator, denominator):
    return min(crossings(numerator, denominator))


# Roots of 1 + L(s), found in units of 10 krad/s, since the coefficients
# span many decades
def closed_loop_poles(numerator, denominator):
    unit = 1e4
    coefficients = np.polyadd(denominator, numerator)
    order = len(coefficients) - 1
    scaled = np.array([c * unit ** (order - k) for k, c in enumerate(coefficients)])
    scaled = np.trim_zeros(np.where(np.abs(scaled) < 1e-12 * np.abs(scaled).max(), 0, scaled), "f")
    return np.roots(scaled) * unit


# Start-up and settling of the envelope, large signal

BOLTZMANN = 1.380649e-23


# Motional current that holds kT in L1, the start from rest
def thermal_current(kelvin):
    return math.sqrt(2 * BOLTZMANN * kelvin / L1)


@dataclass
class LargeSignal:
    code: int
    rm: float
    swing: float
    vctrl: float
    rss_v: list
    rss: list
    law_v: list
    reach: list
    power: list
    ratio_v: list
    ratio: list
    loop_filter: Filter
    # VF at rest, where the filter's capacitor starts
    clamp: float
    detector_swing: list
    detector_vpk: list
    detector_rest: float
    table_vpk: list
    table_v: list
    table_push: list
    clamp_vf: list
    clamp_push: list

    # Hold the tables as arrays, since the envelope reads them at every step
    def __post_init__(self):
        for name in ("table_vpk", "table_v", "table_push", "clamp_vf", "clamp_push"):
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        rows, columns = self.table_push.shape if self.table_push.ndim == 2 else (0, 0)
        if rows != len(self.table_v) or columns != len(self.table_vpk) or min(rows, columns) < 2:
            raise FitError(f"the loop table is {self.table_push.shape}, not VCTRL by VPK")
        if np.any(np.diff(self.table_vpk) <= 0) or np.any(np.diff(self.table_v) <= 0):
            raise FitError("the loop table's VPK and VCTRL must rise")
        if len(self.clamp_vf) < 2 or len(self.clamp_vf) != len(self.clamp_push) or np.any(np.diff(self.clamp_vf) <= 0):
            raise FitError("the clamp curve needs two points or more in rising VF")
        if len(self.detector_swing) != 2 or self.detector_swing[0] == self.detector_swing[1]:
            raise FitError("the detector map needs two held runs at different swings")


# Rd against swing at one VCTRL as Rss (1 - (A / reach)^power), with the
# reach and power that give Rd = -Rm and the read slope in swing at a
# balance. Rd passes zero at the reach, because the amplifier's losses at
# large swing outgrow its gain. Where the small-signal Re Z at the balance
# VCTRL is within 5 % of -Rm, or weaker, the swing's own bias shift
# dominates, and the law is the straight line through the balance with the
# read slope. Returns the Rss used with the reach and power.
def swing_law(rss, rm, swing, slope):
    if slope <= 0:
        raise FitError(f"Rd falls in size as the swing rises only with a positive slope, not {slope:.1f} ohm/V")
    if -rss < 1.05 * rm:
        rss = -rm - slope * swing
    share = 1 - rm / -rss
    power = slope * swing / (-rss * share)
    return swing / share ** (1 / power), power, rss


# Large-signal Rd at swing A and VCTRL v
def large_signal_rd(model, swing, vctrl):
    rss = np.interp(vctrl, model.rss_v, model.rss)
    reach = np.interp(vctrl, model.law_v, model.reach)
    power = np.interp(vctrl, model.law_v, model.power)
    return rss * (1 - (swing / reach) ** power)


# Detector level at swing A: the line through the two held runs, never
# below the level at rest
def detector_level(model, swing):
    (a_low, a_high), (v_low, v_high) = model.detector_swing, model.detector_vpk
    return max(v_low + (swing - a_low) * (v_high - v_low) / (a_high - a_low), model.detector_rest)


# Current into VCTRL from the transconductor and every load but RZ, over the
# table's VCTRL points at one detector level
def loop_column(model, vpk):
    grid = model.table_vpk
    index = int(np.clip(np.searchsorted(grid, vpk) - 1, 0, len(grid) - 2))
    share = min(max((vpk - grid[index]) / (grid[index + 1] - grid[index]), 0.0), 1.0)
    return model.table_push[:, index] * (1 - share) + model.table_push[:, index + 1] * share


def loop_current(model, vpk, vctrl):
    return float(np.interp(vctrl, model.table_v, loop_column(model, vpk)))


# Current that the clamp draws from VF, straight on beyond its last point
def clamp_current(model, vf):
    vfs, pushes = model.clamp_vf, model.clamp_push
    if vf > vfs[-1]:
        return float(pushes[-1] + (vf - vfs[-1]) * (pushes[-1] - pushes[-2]) / (vfs[-1] - vfs[-2]))
    return float(np.interp(vf, vfs, pushes))


# VCTRL from the filter's capacitor voltage VF, where the loop current meets
# the current through RZ, (VCTRL - VF) / RZ. The swing moves with VCTRL
# through the fast path, so a few passes settle both.
def control_voltage(model, im, vf):
    grid = model.table_v
    vctrl = vf
    for _ in range(6):
        last = vctrl
        swing = im * np.interp(vctrl, model.ratio_v, model.ratio)
        excess = loop_column(model, detector_level(model, swing)) - (grid - vf) / model.loop_filter.rz
        falls = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
        if excess[0] <= 0:
            vctrl = float(grid[0])
        elif not len(falls):
            vctrl = float(grid[-1])
        else:
            k = falls[0]
            vctrl = float(grid[k] + excess[k] * (grid[k + 1] - grid[k]) / (excess[k] - excess[k + 1]))
        if abs(vctrl - last) < 1e-7:
            break
    return vctrl, im * np.interp(vctrl, model.ratio_v, model.ratio)


# Growth of ln Im, (|Rd| - Rm) / (2 L1), and of VF, the current through RZ
# less the clamp's, over CZ
def envelope_slopes(model, rm, log_im, vf):
    im = math.exp(log_im)
    vctrl, swing = control_voltage(model, im, vf)
    rd = large_signal_rd(model, swing, vctrl)
    item = model.loop_filter
    return (-rd - rm) / (2 * L1), ((vctrl - vf) / item.rz - clamp_current(model, vf)) / item.cz


# Swing, motional current and VCTRL against time, by fourth-order Runge-Kutta
# steps, with the capacitor voltage held at or above VSS
def envelope(model, rm, im_start, vf_start, stop, step=0.5e-6):
    count = int(round(stop / step))
    times = np.arange(count + 1) * step
    log_im = math.log(im_start)
    vf = vf_start
    swings = np.empty(count + 1)
    currents = np.empty(count + 1)
    controls = np.empty(count + 1)
    for index in range(count + 1):
        currents[index] = math.exp(log_im)
        controls[index], swings[index] = control_voltage(model, currents[index], vf)
        if index == count:
            break
        k1 = envelope_slopes(model, rm, log_im, vf)
        k2 = envelope_slopes(model, rm, log_im + step / 2 * k1[0], vf + step / 2 * k1[1])
        k3 = envelope_slopes(model, rm, log_im + step / 2 * k2[0], vf + step / 2 * k2[1])
        k4 = envelope_slopes(model, rm, log_im + step * k3[0], vf + step * k3[1])
        log_im += step / 6 * (k1[0] + 2 * k2[0] + 2 * k3[0] + k4[0])
        vf = max(vf + step / 6 * (k1[1] + 2 * k2[1] + 2 * k3[1] + k4[1]), 0.0)
    return times, swings, currents, controls


@dataclass
class StartUp:
    time_90: float
    peak_swing: float
    peak_drive: float
    final_swing: float


# Start from rest: time to 90 % of the regulated swing, and the highest swing
# and drive on the way. A 1 us step gives the 0.5 us step's peak within
# 0.01 mV at ff_hot.
def start_from_rest(model, kelvin, stop=4e-3, step=1e-6):
    times, swings, currents, _ = envelope(model, model.rm, thermal_current(kelvin), model.clamp, stop, step)
    reached = np.nonzero(swings >= 0.9 * model.swing)[0]
    if not len(reached):
        raise FitError(f"code {model.code}, Rm {model.rm:g} ohm: the swing stays under 90 % for {stop * 1e3:g} ms")
    return StartUp(
        float(times[reached[0]]),
        float(swings.max()),
        float(drive_level(currents, model.rm).max()),
        float(swings[-1]),
    )
