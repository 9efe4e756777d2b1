"""Known answers of the model's equations."""

import cmath
import math

import numpy as np
import pytest

from model import ducaro_model as dm


def test_crystal_constants():
    print("checking L1 against a 40 MHz series resonance with C1 4 fF")
    assert dm.L1 == pytest.approx(3.9579e-3, rel=1e-4)


def test_pulling_from_load():
    print("checking C1 / (2 (C0 + CL)) at 6 and 12 pF")
    assert dm.pulling_from_load(6e-12) == pytest.approx(250.0, rel=1e-9)
    assert dm.pulling_from_load(12e-12) == pytest.approx(142.857, rel=1e-5)


def test_oscillation_frequency_follows_the_load():
    print("checking equation (2.22) against the small-pulling form")
    assert dm.pulling_ppm(dm.load_reactance(6e-12)) == pytest.approx(250.0, abs=0.1)
    assert dm.pulling_ppm(dm.load_reactance(12e-12)) == pytest.approx(142.86, abs=0.1)
    assert dm.pulling_ppm(0.0) == pytest.approx(0.0, abs=1e-9)
    inductive = 2 * math.pi * dm.FREQUENCY * 1e-6
    assert dm.pulling_ppm(inductive) < 0


def test_running_load_round_trip():
    print("checking the running load read back from its reactance")
    assert dm.running_load(dm.load_reactance(8e-12)) == pytest.approx(8e-12, rel=1e-12)
    assert dm.load_reactance(8e-12) == pytest.approx(-1 / (2 * math.pi * 40e6 * 10e-12), rel=1e-12)


def test_drive_level():
    print("checking Im^2 Rm / 2")
    assert dm.drive_level(2e-3, 50) == pytest.approx(100e-6, rel=1e-12)
    assert dm.drive_level(2e-3, 10) == pytest.approx(20e-6, rel=1e-12)


def test_envelope_rate_sign_and_size():
    print("checking dIm/dt = Im (|Rd| - Rm) / (2 L1)")
    assert dm.envelope_rate(1e-3, -60, 50) == pytest.approx(1e-3 * 10 / (2 * dm.L1), rel=1e-12)
    assert dm.envelope_rate(1e-3, -40, 50) == pytest.approx(-1e-3 * 10 / (2 * dm.L1), rel=1e-12)


# Reads on exact planes of swing, Rd and Xd in (Im, VCTRL)
def plane_reads(code=16, points=None):
    points = points or [(2.0e-3, 0.40), (2.0e-3, 0.46), (2.2e-3, 0.43), (1.9e-3, 0.45)]
    reads = []
    for im, vctrl in points:
        swing = 0.33 + 150 * (im - 2e-3) - 0.2 * (vctrl - 0.4)
        rd = -50 + 4000 * (im - 2e-3) - 400 * (vctrl - 0.4)
        xd = -1500 - 10 * (vctrl - 0.4)
        reads.append(dm.DipoleRead(code, vctrl, im, swing, rd, xd))
    return reads


def test_plane_recovers_slopes():
    print("checking the plane fit on exact planes")
    value, slope_im, slope_v = dm.plane(plane_reads(), "rd", 2.1e-3, 0.42)
    assert value == pytest.approx(-50 + 4000 * 0.1e-3 - 400 * 0.02, abs=1e-6)
    assert slope_im == pytest.approx(4000, rel=1e-6)
    assert slope_v == pytest.approx(-400, rel=1e-6)


def test_plane_needs_both_directions():
    print("checking that reads at one current cannot give a current slope")
    reads = plane_reads(points=[(2e-3, 0.40), (2e-3, 0.46), (2e-3, 0.50)])
    with pytest.raises(dm.FitError):
        dm.plane(reads, "rd", 2e-3, 0.45)


def test_balance_on_exact_planes():
    print("checking the balance where swing and Rd meet their targets")
    item = dm.balance(plane_reads(), 0.34, 50.0, 2e-3, 0.40)
    matrix = np.array([[150, -0.2], [4000, -400]])
    step_im, step_v = np.linalg.solve(matrix, [0.01, 0.0])
    assert item.im == pytest.approx(2e-3 + step_im, rel=1e-6)
    assert item.vctrl == pytest.approx(0.4 + step_v, abs=1e-6)
    assert item.rd_v == pytest.approx(-400, rel=1e-6)
    assert item.swing_v == pytest.approx(-0.2, rel=1e-6)
    item = dm.balance(plane_reads(), 0.33, 10.0, 2e-3, 0.40)
    step_v = 40 / (4000 * 0.2 / 150 - 400)
    assert item.vctrl == pytest.approx(0.4 + step_v, abs=1e-6)
    assert item.im == pytest.approx(2e-3 + 0.2 * step_v / 150, rel=1e-6)


def test_plant_zero_in_right_half_plane():
    print("checking the fast path's zero of the envelope plant")
    item = dm.Balance(16, 50.0, 0.4, 2e-3, 0.33, -1500, 5000, -400, 150, -0.1)
    growth = 2e-3 * 400 / (2 * dm.L1)
    pole = 2e-3 * 5000 / (2 * dm.L1)
    assert dm.plant_zero(item) == pytest.approx(150 * growth / 0.1 - pole, rel=1e-9)
    assert dm.plant_zero(item) > 0
    numerator, denominator = dm.plant(item)
    assert np.polyval(numerator, 0) / np.polyval(denominator, 0) == pytest.approx(
        150 * growth / pole - 0.1, rel=1e-9
    )


def test_filter_impedance_zero_and_integrator():
    print("checking the PI filter's zero and its low-frequency capacitance")
    item = dm.Filter(4e6, 15e-12, 0.0, 0.0)
    numerator, denominator = dm.filter_impedance(item)
    w_zero = 1 / (4e6 * 15e-12)
    z = np.polyval(numerator, 1j * w_zero) / np.polyval(denominator, 1j * w_zero)
    assert math.degrees(cmath.phase(z)) == pytest.approx(-45, abs=1e-6)
    z = np.polyval(numerator, 1j * 1e6 * w_zero) / np.polyval(denominator, 1j * 1e6 * w_zero)
    assert z.real == pytest.approx(4e6, rel=1e-6)


# Loop K (1 + s tau) / (s + 1)^2 with K set for a crossover at sqrt(3) / tau
def known_loop(sign=1):
    tau = 1 / (2 * math.pi * 1e3)
    w_cross = math.sqrt(3) / tau
    gain = abs(complex(1j * w_cross + 1) ** 2) / abs(complex(1, sign * w_cross * tau))
    numerator = [gain * sign * tau, gain]
    denominator = [1.0, 2.0, 1.0]
    return numerator, denominator, w_cross


def test_phase_margin_known_loop():
    print("checking the phase margin of a loop with a 60 degree answer")
    numerator, denominator, w_cross = known_loop()
    margin, crossover = dm.phase_margin(numerator, denominator)
    assert margin == pytest.approx(60.0, abs=0.05)
    assert crossover == pytest.approx(w_cross / (2 * math.pi), rel=1e-3)


def test_phase_margin_right_half_plane_zero():
    print("checking that the same zero in the right half plane loses the margin")
    numerator, denominator, _ = known_loop(sign=-1)
    margin = dm.phase_margin(numerator, denominator)[0]
    assert margin == pytest.approx(-60.0, abs=0.05)


def test_phase_margin_doubled_gain():
    print("checking that twice the gain moves the margin")
    numerator, denominator, _ = known_loop()
    margin = dm.phase_margin([2 * c for c in numerator], denominator)[0]
    assert margin > 65


def test_phase_margin_takes_the_lowest_crossing():
    print("checking the lowest margin over three crossings")
    numerator = 100 * np.polymul(np.polymul([1 / 20, 1], [1 / 20, 1]), [1 / 20, 1])
    denominator = np.polymul([1.0, 2.0, 1.0], np.polymul(np.polymul([1e-3, 1], [1e-3, 1]), [1e-3, 1]))
    found = dm.crossings(numerator * (2 * math.pi) ** 0, denominator)
    assert len(found) == 3
    assert dm.phase_margin(numerator, denominator) == min(found)
    assert min(found)[0] < max(found)[0] - 1


def test_phase_margin_refuses_positive_feedback():
    print("checking that a loop of the wrong sign is refused")
    with pytest.raises(dm.FitError):
        dm.phase_margin([-1.0], [1e-3, 1.0])


def test_loop_gain_is_product_of_parts():
    print("checking the loop gain against its three parts at one frequency")
    item = dm.Balance(0, 10.0, 0.2, 1.5e-3, 0.33, -1600, 3000, -300, 200, -0.08)
    loop_filter = dm.Filter(4e6, 15e-12, 13e-9, 1e-12)
    transconductor = dm.Transconductor(0.5e-6, 300e3)
    numerator, denominator = dm.loop_gain(item, loop_filter, transconductor)
    s = 2j * math.pi * 3e3
    parts = 1
    for poly in (dm.plant(item), dm.filter_impedance(loop_filter), dm.transconductor(transconductor)):
        parts *= np.polyval(poly[0], s) / np.polyval(poly[1], s)
    assert np.polyval(numerator, s) / np.polyval(denominator, s) == pytest.approx(parts, rel=1e-9)
    z_filter = 1 / dm.filter_admittance(loop_filter, 3e3)
    expected = 0.5e-6 / (1 + 3e3j / 300e3) * z_filter
    expected *= np.polyval(dm.plant(item)[0], s) / np.polyval(dm.plant(item)[1], s)
    assert parts == pytest.approx(expected, rel=1e-9)


def test_filter_fit_recovers_parts():
    print("checking the filter fit on an exact admittance")
    truth = dm.Filter(4.0e6, 15e-12, 13e-9, 0.8e-12)
    frequencies = np.logspace(0, 6, 61)
    fitted = dm.fit_filter(frequencies, dm.filter_admittance(truth, frequencies))
    assert fitted.rz == pytest.approx(truth.rz, rel=1e-4)
    assert fitted.cz == pytest.approx(truth.cz, rel=1e-4)
    assert fitted.go == pytest.approx(truth.go, rel=1e-4)
    assert fitted.cp == pytest.approx(truth.cp, rel=1e-3)


def test_filter_fit_without_zero_resistor():
    print("checking the filter fit with the zero resistor left out")
    truth = dm.Filter(0.0, 15e-12, 13e-9, 0.0)
    frequencies = np.logspace(0, 6, 61)
    fitted = dm.fit_filter(frequencies, dm.filter_admittance(truth, frequencies))
    assert fitted.rz < 1e3
    assert fitted.cz == pytest.approx(15e-12, rel=1e-3)


def test_transconductor_pole():
    print("checking the transconductor's pole from its AC gain")
    frequencies = np.logspace(0, 6, 61)
    gains = 0.5e-6 / (1 + 1j * frequencies / 200e3)
    item = dm.fit_transconductor(frequencies, gains, 0.4e-6)
    assert item.pole_hz == pytest.approx(200e3, rel=1e-3)
    assert item.gm == 0.4e-6


def test_detector_balance_both_orders():
    print("checking the detector balance from two held runs, in both orders")
    first, second = (0.30, 4e-9), (0.34, -8e-9)
    for pair in ((first, second), (second, first)):
        swing, gm = dm.detector_balance(*pair)
        assert gm == pytest.approx(3e-7, rel=1e-9)
        assert swing == pytest.approx(0.30 + 4e-9 / 3e-7, rel=1e-9)


def test_detector_balance_refuses_wrong_slope():
    print("checking that a loop current rising with the swing is refused")
    with pytest.raises(dm.FitError):
        dm.detector_balance((0.30, -4e-9), (0.34, 8e-9))
    with pytest.raises(dm.FitError):
        dm.detector_balance((0.30, 4e-9), (0.30, -4e-9))


def test_over_codes_quadratic():
    print("checking the code curve through codes 0, 16 and 31")
    values = {c: 1 + 0.1 * c + 0.001 * c * c for c in (0, 16, 31)}
    curve = dm.over_codes(values)
    assert curve[20] == pytest.approx(1 + 2 + 0.4, rel=1e-9)
    with pytest.raises(dm.FitError):
        dm.over_codes({16: 1.0})


def test_line_over_codes():
    print("checking the least-squares line through codes 0, 16 and 31")
    values = {0: 1.0, 16: 2.9, 31: 4.1}
    line = dm.line_over_codes(values)
    slope = (31 * 4.1 + 16 * 2.9 - 47 / 3 * 8.0) / (31 * 31 + 16 * 16 - 47 * 47 / 3)
    assert line[20] - line[10] == pytest.approx(10 * slope, rel=1e-9)
    assert np.mean([line[0], line[16], line[31]]) == pytest.approx(8.0 / 3, rel=1e-9)
    assert line[16] < 2.9
    with pytest.raises(dm.FitError):
        dm.line_over_codes({16: 1.0})


def grid_balances(vctrl_10=0.25):
    items = []
    for code in (0, 16, 31):
        for rm, vctrl in ((10.0, vctrl_10), (50.0, 0.45)):
            im = 1.5e-3 + 2e-5 * code + (0.1e-3 if rm == 50 else 0)
            items.append(dm.Balance(code, rm, vctrl, im, 0.33, -1500 + 20 * code, 3000, -300, 200, -0.08))
    return items


def test_amplitude_grid_inside_range():
    print("checking the regulated swing and drive with VCTRL inside its range")
    rm_values, swings, drives, _ = dm.amplitude_grid(grid_balances(), 0.33, (0.05, 0.80))
    assert np.allclose(swings, 0.33)
    assert drives.max() == pytest.approx(dm.drive_level(1.6e-3 + 2e-5 * 31, 50), rel=1e-9)
    assert rm_values[0] == 10 and rm_values[-1] == 50


def test_amplitude_grid_below_range():
    print("checking that a balance below the VCTRL range raises the swing at Rm 10")
    _, swings, _, controls = dm.amplitude_grid(grid_balances(vctrl_10=0.02), 0.33, (0.05, 0.80))
    assert swings[:, 0].min() > 0.33
    assert np.allclose(swings[:, -1], 0.33)
    assert controls[:, 0].min() == pytest.approx(0.05)


def test_amplitude_grid_above_range():
    print("checking that a balance above the VCTRL range lowers the swing at Rm 50")
    _, swings, _, controls = dm.amplitude_grid(grid_balances(), 0.33, (0.05, 0.40))
    assert swings[:, -1].max() < 0.33
    assert np.allclose(swings[:, 0], 0.33)
    assert controls[:, -1].max() == pytest.approx(0.40)


def test_pulling_curves():
    print("checking pulling over the codes from the balance reactances")
    items = []
    for code, load in ((0, 7.0e-12), (16, 8.92e-12), (31, 10.72e-12)):
        for rm in dm.RM_RANGE:
            items.append(dm.Balance(code, rm, 0.4, 2e-3, 0.33, dm.load_reactance(load), 1, 1, 1, 1))
    curves = dm.pulling_curves(items)
    assert curves[50.0][0] == pytest.approx(dm.pulling_from_load(7.0e-12), abs=0.1)
    assert curves[50.0][31] == pytest.approx(dm.pulling_from_load(10.72e-12), abs=0.1)
    assert np.all(np.diff(curves[10.0]) < 0)


def test_growth_rate_of_overtone():
    print("checking the growth rate of a branch on the circuit's real part")
    assert dm.growth_rate(-100.0, 30.0) == pytest.approx(70 / (2 * dm.L1), rel=1e-12)
    assert dm.growth_rate(-20.0, 30.0) < 0


def test_line_balance_at_code_16():
    print("checking the balance on the line through two reads at one current")
    reads = [dm.DipoleRead(16, 0.44, 1.922e-3, 0.3415, -62.7, -398.0), dm.DipoleRead(16, 0.26, 1.922e-3, 0.3541, -11.7, -361.9)]
    item = dm.line_balance(reads, 0.3405, 50.0, 47317, 184.5)
    im_a = 1.922e-3 - 0.001 / 184.5
    im_b = 1.922e-3 - 0.0136 / 184.5
    rd_a = -62.7 + 47317 * (im_a - 1.922e-3)
    rd_b = -11.7 + 47317 * (im_b - 1.922e-3)
    share = (-50 - rd_a) / (rd_b - rd_a)
    assert item.vctrl == pytest.approx(0.44 - 0.18 * share, rel=1e-9)
    assert item.im == pytest.approx(im_a + share * (im_b - im_a), rel=1e-9)
    assert item.rd_v == pytest.approx((rd_b - rd_a) / -0.18, rel=1e-9)
    assert item.swing_v == pytest.approx((0.3541 - 0.3415) / -0.18, rel=1e-9)
    assert 0.38 < item.vctrl < 0.40
    with pytest.raises(dm.FitError):
        dm.line_balance([reads[0], reads[0]], 0.34, 50.0, 47317, 184.5)


def test_closed_loop_poles_of_known_loop():
    print("checking the closed-loop poles of 1 + K / (s (s + a))")
    poles = dm.closed_loop_poles([2e8], [1.0, 2e4, 0.0])
    expected = np.roots([1.0, 2e4, 2e8])
    assert sorted(poles.real) == pytest.approx(sorted(expected.real), rel=1e-9)
    assert np.all(poles.real < 0)


def test_swing_law_meets_value_and_slope():
    print("checking Rss (1 - (A / reach)^power) against Rd = -Rm and its slope")
    reach, power, used = dm.swing_law(-100.0, 50.0, 0.3, 500.0)
    assert used == -100.0
    assert power == pytest.approx(3.0, rel=1e-12)
    assert reach == pytest.approx(0.3 / 0.5 ** (1 / 3), rel=1e-12)
    model = small_loop()
    model.law_v, model.reach, model.power = [0.3], [reach], [power]
    model.rss_v, model.rss = [0.3], [-100.0]
    assert dm.large_signal_rd(model, 0.3, 0.3) == pytest.approx(-50.0, rel=1e-9)
    slope = (dm.large_signal_rd(model, 0.3001, 0.3) - dm.large_signal_rd(model, 0.2999, 0.3)) / 0.0002
    assert slope == pytest.approx(500.0, rel=1e-4)
    with pytest.raises(dm.FitError):
        dm.swing_law(-100.0, 50.0, 0.3, -5.0)


def test_swing_law_line_under_weak_small_signal():
    print("checking the straight line where the small-signal Re Z is weaker than -Rm")
    reach, power, used = dm.swing_law(-8.2, 10.0, 0.29, 240.0)
    assert power == pytest.approx(1.0, rel=1e-12)
    assert used == pytest.approx(-10.0 - 240.0 * 0.29, rel=1e-12)
    assert used * (1 - 0.29 / reach) == pytest.approx(-10.0, rel=1e-12)


# Loop block with 400 nA per volt of VPK about 0.50 V, limited at 70 nA,
# whatever VCTRL, a detector of unit slope 0.16 V above the swing, and a
# clamp that opens at 0.55 V with 10 uS
LOOP_VPK = np.linspace(0.0, 1.0, 101)
LOOP_V = np.linspace(0.0, 1.0, 21)


def loop_table(slope_v=0.0):
    push = np.clip(400e-9 * (0.50 - LOOP_VPK), -70e-9, 70e-9)
    return [list(push - slope_v * v) for v in LOOP_V]


def small_loop(rm=10.0, table=None):
    model = dm.LargeSignal(
        0,
        rm,
        0.34,
        0.30 if rm == 10 else 0.50,
        [0.30, 0.50, 0.70],
        [-40.0, -100.0, -200.0],
        [0.30, 0.50],
        [dm.swing_law(-40.0, 10.0, 0.34, 100.0)[0], dm.swing_law(-100.0, 50.0, 0.34, 300.0)[0]],
        [dm.swing_law(-40.0, 10.0, 0.34, 100.0)[1], dm.swing_law(-100.0, 50.0, 0.34, 300.0)[1]],
        [0.30, 0.50],
        [180.0, 180.0],
        dm.Filter(4e6, 15e-12, 10e-9, 0.0),
        0.55,
        [0.32, 0.36],
        [0.48, 0.52],
        0.20,
        list(LOOP_VPK),
        list(LOOP_V),
        table if table is not None else loop_table(),
        [0.0, 0.55, 0.56],
        [0.0, 0.0, 100e-9],
    )
    return model


def test_large_signal_rd_at_the_balances():
    print("checking that the large-signal Rd meets -Rm at each balance")
    model = small_loop()
    assert dm.large_signal_rd(model, 0.34, 0.30) == pytest.approx(-10.0, rel=1e-9)
    assert dm.large_signal_rd(model, 0.34, 0.50) == pytest.approx(-50.0, rel=1e-9)
    assert dm.large_signal_rd(model, 1e-6, 0.70) == pytest.approx(-200.0, rel=1e-6)


def test_envelope_holds_at_balance():
    print("checking that an envelope started at its balance stays there")
    model = small_loop()
    _, swings, _, controls = dm.envelope(model, 10.0, 0.34 / 180, 0.30, 50e-6)
    assert swings.max() == pytest.approx(0.34, rel=1e-6) and swings.min() == pytest.approx(0.34, rel=1e-6)
    assert controls[-1] == pytest.approx(0.30, abs=1e-6)


def test_start_from_rest_time_and_settling():
    print("checking the start from rest against its small-signal growth")
    model = small_loop()
    result = dm.start_from_rest(model, 300.0)
    start = dm.thermal_current(300.0) * 180
    vctrl = dm.control_voltage(model, dm.thermal_current(300.0), model.clamp)[0]
    rate = dm.growth_rate(float(np.interp(vctrl, model.rss_v, model.rss)), 10.0)
    pure = math.log(0.9 * 0.34 / start) / rate
    assert pure < result.time_90 < 1.5 * pure
    assert result.final_swing == pytest.approx(0.34, rel=0.01)
    assert result.peak_swing >= 0.34
    assert result.peak_drive == pytest.approx(dm.drive_level(result.peak_swing / 180, 10.0), rel=0.05)


def test_detector_level_line_and_rest_floor():
    print("checking VPK on the line of the held runs, floored at rest")
    model = small_loop()
    assert dm.detector_level(model, 0.34) == pytest.approx(0.50, abs=1e-12)
    assert dm.detector_level(model, 0.40) == pytest.approx(0.56, abs=1e-12)
    assert dm.detector_level(model, 0.01) == pytest.approx(0.20, abs=1e-12)
    with pytest.raises(dm.FitError, match="two held runs"):
        dm.LargeSignal(**{**small_loop().__dict__, "detector_swing": [0.32, 0.32]})


def test_loop_current_bilinear_in_vpk_and_vctrl():
    print("checking the loop table read between its points, sign and size")
    model = small_loop(table=loop_table(slope_v=50e-9))
    assert dm.loop_current(model, 0.45, 0.0) == pytest.approx(20e-9, rel=1e-9)
    assert dm.loop_current(model, 0.555, 0.40) == pytest.approx(-22e-9 - 20e-9, rel=1e-9)
    assert dm.loop_current(model, 0.0, 0.0) == pytest.approx(70e-9, rel=1e-9)


def test_loop_table_refuses_a_wrong_shape():
    print("checking that a table that is not VCTRL by VPK fails")
    with pytest.raises(dm.FitError, match="not VCTRL by VPK"):
        small_loop(table=loop_table()[:-1])
    with pytest.raises(dm.FitError, match="rising VF"):
        dm.LargeSignal(**{**small_loop().__dict__, "clamp_vf": [0.0, 0.56, 0.55]})


def test_clamp_current_and_beyond_its_last_point():
    print("checking the clamp's current from VF, flat below and straight on above")
    model = small_loop()
    assert dm.clamp_current(model, 0.30) == 0.0
    assert dm.clamp_current(model, 0.555) == pytest.approx(50e-9, rel=1e-9)
    assert dm.clamp_current(model, 0.57) == pytest.approx(200e-9, rel=1e-9)


def test_control_voltage_meets_current_through_rz():
    print("checking VCTRL = VF + RZ I(VPK, VCTRL) on a table that falls with VCTRL")
    model = small_loop(table=loop_table(slope_v=50e-9))
    im = 0.30 / 180
    vctrl, swing = dm.control_voltage(model, im, 0.20)
    # VPK 0.46 gives 16 nA less 50 nS times VCTRL, which RZ carries
    expected = (16e-9 + 0.20 / 4e6) / (50e-9 + 1 / 4e6)
    assert vctrl == pytest.approx(expected, rel=1e-6)
    assert swing == pytest.approx(0.30, rel=1e-12)
    assert dm.control_voltage(model, 0.45 / 180, 0.05)[0] == 0.0


def test_envelope_slopes_filter_node():
    print("checking dVF/dt = ((VCTRL - VF) / RZ - Iclamp) / CZ")
    model = small_loop()
    vf = 0.555
    vctrl = dm.control_voltage(model, 0.30 / 180, vf)[0]
    assert vctrl == pytest.approx(vf + 4e6 * 16e-9, rel=1e-6)
    expected = (16e-9 - 50e-9) / 15e-12
    assert dm.envelope_slopes(model, 10.0, math.log(0.30 / 180), vf)[1] == pytest.approx(expected, rel=1e-6)
