"""Known answers and refusals of the trim procedure."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model import trim
from model.ducaro_model import pulling_from_load

ROOT = Path(__file__).parents[1]


def scaled_curve(scale):
    return np.array([trim.nominal_pulling(code, scale) for code in range(32)])


def test_nominal_pulling_ends():
    print("checking the nominal pulling at codes 0 and 31")
    assert trim.nominal_pulling(0) == pytest.approx(pulling_from_load(trim.NOMINAL_LOAD), rel=1e-12)
    assert trim.nominal_pulling(31) < trim.nominal_pulling(0)


def test_one_code_cancels_an_exact_error():
    print("checking that an error that code 20 cancels picks code 20")
    curve = scaled_curve(1.0)
    offset = -curve[20]
    code, predicted, scale = trim.pick_code([(16, offset + curve[16])])
    assert code == 20
    assert predicted == pytest.approx(0, abs=1e-9)
    assert scale == 1.0


def test_two_codes_find_the_load_step():
    print("checking that codes 16 and 0 recover a load step 8 % under nominal")
    curve = scaled_curve(0.92)
    offset = -curve[7]
    code, predicted, scale = trim.pick_code([(16, offset + curve[16]), (0, offset + curve[0])])
    assert scale == pytest.approx(0.92, rel=1e-6)
    assert code == 7
    assert predicted == pytest.approx(0, abs=1e-6)


def test_measurement_order_does_not_matter():
    print("checking the pick with the two measurements in both orders")
    curve = scaled_curve(1.08)
    offset = -0.5 * (curve[11] + curve[12])
    forward = trim.pick_code([(16, offset + curve[16]), (0, offset + curve[0])])
    backward = trim.pick_code([(0, offset + curve[0]), (16, offset + curve[16])])
    assert forward[0] == backward[0]
    assert forward[2] == pytest.approx(backward[2], rel=1e-9)


def test_residue_is_half_a_step_on_nominal():
    print("checking that the worst residue on the nominal curve is half the widest step")
    curve = scaled_curve(1.0)
    residue = trim.worst_residue(curve)[0]
    widest = max(curve[:-1] - curve[1:])
    assert residue == pytest.approx(widest / 2, rel=0.02)


def test_second_code_lowers_the_residue():
    print("checking that a second code helps when the load step is 20 % under nominal")
    curve = scaled_curve(0.80)
    assert trim.worst_residue(curve, codes=(16, 0))[0] < trim.worst_residue(curve, codes=(16,))[0]


def test_residue_finds_the_worst_in_both_orders():
    print("checking that the worst residue is found at either end of the range")
    curve = scaled_curve(1.0)
    bent = curve.copy()
    bent[0] += 2.0
    worst = trim.worst_residue(bent)
    assert worst[0] > trim.worst_residue(curve)[0]
    bent = curve.copy()
    bent[31] -= 2.0
    assert trim.worst_residue(bent)[0] > trim.worst_residue(curve)[0]


def run_trim(*arguments):
    result = subprocess.run(
        [sys.executable, "-m", "model.trim", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60
    )
    print(f"ran model.trim {' '.join(arguments)}, exit {result.returncode}")
    return result


def test_command_picks_a_code():
    curve = scaled_curve(1.0)
    offset = -curve[20]
    result = run_trim(f"16:{offset + curve[16]:.4f}", f"0:{offset + curve[0]:.4f}")
    assert result.returncode == 0
    assert "load code 20" in result.stdout


@pytest.mark.parametrize(
    "arguments, message",
    [
        ((), "no measurement"),
        (("16:abc",), "is not CODE:ERROR_PPM"),
        (("16",), "is not CODE:ERROR_PPM"),
        (("x:1.0",), "is not CODE:ERROR_PPM"),
        (("16:1:2",), "is not CODE:ERROR_PPM"),
        (("16:nan",), "not a number"),
        (("16:inf",), "not a number"),
        (("32:1.0",), "outside 0 to 31"),
        (("-1:1.0",), "outside 0 to 31"),
        (("16:600",), "beyond 500 ppm"),
        (("16:1", "16:2"), "both measurements"),
        (("16:1", "0:2", "8:3"), "one or two"),
        (("16:10", "0:15"), "fits no load step"),
        (("16:10", "0:-30"), "fits no load step"),
    ],
)
def test_command_refuses_bad_input(arguments, message):
    result = run_trim(*arguments)
    assert result.returncode == 2
    assert message in result.stderr
    assert "load code" not in result.stdout
