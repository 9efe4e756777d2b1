"""Known answers of the Leeson estimate and the kit's resistor noise"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT))

from model import noise  # noqa: E402

GOOD_LOG = """noise: balance swing 0.35 V at Im 2.2E-03 A, code 16, VCTRL held at 0.45 V
noise: at balance the pins and C0 present Rd -60 ohm and Xd -450 ohm, a running load of 6.84 pF besides C0
noise: pins noise 3.0E-09 V/rtHz at 40 MHz, 2.9E-09 to 3.1E-09 V/rtHz over 39.9 to 40.1 MHz
"""


def test_floor_of_a_noiseless_amplifier_at_one_milliwatt():
    temp_k = 290
    level = noise.leeson_dbc(100e3, 40e6, 1e9, 1.0, 1e-3, temp_k)
    expected = 10 * math.log10(noise.BOLTZMANN * temp_k / 2e-3)
    print(f"floor {level:.2f} dBc/Hz")
    assert level == pytest.approx(expected, abs=1e-6)
    assert level == pytest.approx(-177.0, abs=0.05)


def test_resonator_term_adds_3_db_at_the_half_bandwidth():
    half_bandwidth = 40e6 / (2 * 20000)
    far = noise.leeson_dbc(1e9, 40e6, 20000, 2.0, 1e-4, 300)
    near = noise.leeson_dbc(half_bandwidth, 40e6, 20000, 2.0, 1e-4, 300)
    print(f"far {far:.2f}, at the half bandwidth {near:.2f} dBc/Hz")
    assert near - far == pytest.approx(10 * math.log10(2), abs=1e-3)


def test_crystal_terms():
    assert noise.quality(40e6, 4e-15, 50) == pytest.approx(19894.4, rel=1e-4)
    assert noise.running_frequency(40e6, 4e-15, 2e-12, 8e-12) == pytest.approx(40.008e6)
    assert noise.carrier_power(2e-3, 50) == pytest.approx(100e-6)
    e_rm = math.sqrt(4 * noise.BOLTZMANN * 300 * 50)
    assert noise.noise_factor(e_rm, 50, 300) == pytest.approx(2.0)


def test_readings_from_a_log():
    found = noise.readings(GOOD_LOG)
    print(f"read {found}")
    assert found == {"im": 2.2e-3, "load_pf": 6.84, "e_pins": 3.0e-9}
    level = noise.floor_estimate(found, 27)[0]
    assert -175 < level < -140


def test_missing_line_fails():
    with pytest.raises(ValueError, match="e_pins"):
        noise.readings(GOOD_LOG.splitlines()[0] + "\n" + GOOD_LOG.splitlines()[1])


def test_post_script_fails_without_a_log(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode != 0 and "no " in result.stderr


def test_post_script_prints_the_floor(tmp_path):
    (tmp_path / "run.log").write_text(GOOD_LOG)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_TEMP="27")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "noise.py")], env=env,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout.strip())
    assert result.returncode == 0
    assert re.search(r"^pn_floor_dbc = -1\d\d\.\d\d$", result.stdout, re.MULTILINE)


def test_kit_poly_resistors_make_thermal_noise(tmp_path):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    shutil.copy(kit / ".spiceinit", tmp_path / ".spiceinit")
    with open(tmp_path / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    shutil.copy(CASES / "poly_noise.spice", tmp_path)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "poly_noise.spice"], cwd=tmp_path, env=env,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    print("ran poly_noise.spice")
    assert result.returncode == 0
    for name in ("rhigh", "rppd", "ideal"):
        match = re.search(rf"^noise_ratio_{name} (\S+)$", output, re.MULTILINE)
        assert match, f"noise_ratio_{name} not printed"
        print(f"{name} noise over 4kTR {match.group(1)}")
        assert float(match.group(1)) == pytest.approx(1.0, rel=0.02)
