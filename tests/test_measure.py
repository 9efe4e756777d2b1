"""Known answers of the bench measures in benches/measure.spice."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run_deck(name):
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", name], cwd=CASES, env=env, capture_output=True, text=True, timeout=120
    )
    output = result.stdout + result.stderr
    print(f"ran {name}")
    return result.returncode, output


def figure(output, name):
    match = re.search(rf"^{name} (\S+)$", output, re.MULTILINE)
    if match is None:
        raise AssertionError(f"{name} not printed")
    return float(match.group(1))


def errors(output):
    return [line for line in output.splitlines() if line.startswith("Error") and "osdi" not in line]


def test_rd_reads_sign_and_size():
    code, output = run_deck("rd_known.spice")
    assert code == 0 and not errors(output)
    assert figure(output, "rd_positive") == pytest.approx(100, rel=0.01)
    assert figure(output, "rd_negative") == pytest.approx(-100, rel=0.01)


def test_xd_reads_sign_and_size():
    code, output = run_deck("xd_known.spice")
    assert code == 0 and not errors(output)
    w = 2 * math.pi * 40e6
    assert figure(output, "xd_capacitive") == pytest.approx(-1 / (w * 5e-12), rel=0.01)
    assert figure(output, "xd_inductive") == pytest.approx(w * 3.2e-6, rel=0.01)
    assert figure(output, "cl_capacitive_pf") == pytest.approx(5, rel=0.01)
    b = w * 2e-12
    shunted = (complex(-50, -500) ** -1 + 1j * b) ** -1
    assert figure(output, "rd_shunted") == pytest.approx(shunted.real, rel=1e-4)


def test_frequency_offset_counts_rising_edges():
    code, output = run_deck("freq_known.spice")
    assert code == 0 and not errors(output)
    assert figure(output, "offset_ppm") == pytest.approx(200, abs=1)


def test_scalar_measures():
    code, output = run_deck("formulas.spice")
    assert code == 0 and not errors(output)
    assert figure(output, "change_up") == pytest.approx(2.0, rel=1e-5)
    assert figure(output, "change_down") == pytest.approx(100 * 0.006 / 0.306, rel=1e-5)
    assert figure(output, "half_swing") == pytest.approx(0.3, rel=1e-5)
    assert figure(output, "root_rising") == pytest.approx(0.5, rel=1e-5)
    assert figure(output, "root_falling") == pytest.approx(0.5, rel=1e-5)
    assert figure(output, "drive") == pytest.approx(1e-4, rel=1e-5)
    assert re.search(r"^bits_22 0 1 1$", output, re.MULTILINE), "code 22 is 10110 in binary"
    assert figure(output, "bit3_31") == 1


def test_missing_vector_is_an_error():
    code, output = run_deck("missing_vector.spice")
    assert errors(output), "a measure of a missing vector must raise an ngspice error"
    with pytest.raises(AssertionError):
        figure(output, "offset_ppm")
