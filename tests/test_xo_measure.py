"""Known answers of the measures that benches/xo.spice defines."""

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
NAMES = ["trap_corrected_ppm", "taken_step_ppm", "gate_bit", "gate_unknown", "bounded_step", "share_pct"]


def bench_defines():
    lines = [line for line in (ROOT / "benches/xo.spice").read_text().splitlines() if line.startswith("define ")]
    for name in NAMES:
        assert any(line.startswith(f"define {name}(") for line in lines), f"xo.spice lost {name}"
    return lines


def run_case(name, tmp_path):
    # Put the bench's own defines at the top of the case's control block
    deck = (CASES / name).read_text().replace(".control\n", ".control\n" + "\n".join(bench_defines()) + "\n", 1)
    path = tmp_path / name
    path.write_text(deck)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", path.name], cwd=tmp_path, env=env, capture_output=True, text=True, timeout=120
    )
    return result.returncode, result.stdout + result.stderr


def values(output, name):
    match = re.search(rf"^{name} (.+)$", output, re.MULTILINE)
    if match is None:
        raise AssertionError(f"{name} not printed")
    return [float(word) for word in match.group(1).split()]


def test_known_answers(tmp_path):
    code, output = run_case("xo_known.spice", tmp_path)
    assert code == 0, output
    assert values(output, "corrected_fine")[0] == pytest.approx(176.2 + 20.56, abs=0.05)
    assert values(output, "corrected_coarse")[0] == pytest.approx(-124.5 + 328.98, abs=0.05)
    assert values(output, "bits") == [1, 0]
    assert values(output, "unknown") == [0, 0, 1, 1]
    assert values(output, "code") == [16]
    assert values(output, "steps") == pytest.approx([2.2, 3, 2 / 1.5], rel=1e-4)
    assert values(output, "share") == pytest.approx([90], rel=1e-6)
    w = 2 * 3.141592653589793 * 40e6
    weighted = (2 * 250e-12 * (w * 250e-12) ** 2 + 2 * 125e-12 * (w * 125e-12) ** 2) / 12 / 750e-12
    assert values(output, "taken") == pytest.approx([1e6 * weighted], rel=1e-4)


def test_unread_vector_is_an_error(tmp_path):
    code, output = run_case("xo_unread.spice", tmp_path)
    assert any(line.startswith("Error") for line in output.splitlines()), output
    with pytest.raises(AssertionError):
        values(output, "corrected")
