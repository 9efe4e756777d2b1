"""Run folder readers of the datasheet plots"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import plot_datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"

DIPOLE_LOG = """dipole: code 0, Im 0.00194 A, swing 0.3421 V, Rd -98.5 ohm, XI centre 0.38 V
dipole: code 0, Im 0.0019 A, swing 0.3380 V, Rd -101.2 ohm, XI centre 0.38 V
dipole: crossing search, Im 0.0012 A, swing 0.2100 V, Rd -45.0 ohm
dipole: code 0, Rd -20.5 ohm at 0.05 V and -101.2 ohm at 0.66 V, slope -131.6 ohm/V
dipole: code 0, running load 8.1 pF at 0.05 V and 8.4 pF at 0.66 V besides C0, 8.2 pF at Rd -50 ohm
dipole: code 0, Rm 10 ohm: swing 338.0 mV, drive 18.1 uW
dipole: code 0, Rm 50 ohm: swing 338.0 mV, drive 90.3 uW
"""

NOISE_LOG = """noise: balance swing 0.35 V at Im 2.2E-03 A, code 16, VCTRL held at 0.45 V
noise: at balance the pins and C0 present Rd -60 ohm and Xd -450 ohm, a running load of 6.84 pF besides C0
noise: pins noise 3.0E-09 V/rtHz at 40 MHz, 2.9E-09 to 3.1E-09 V/rtHz over 39.9 to 40.1 MHz
"""


def run_folder(root, name, log, corner="tt", vdd=1.2, temp=27):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at {corner}, {vdd} V, {temp} C\n")
    (folder / "run.log").write_text(log)
    return folder


def test_reads_dipole_points_and_codes(tmp_path):
    folder = run_folder(tmp_path, "tt", DIPOLE_LOG)
    log = plot_datasheet.run_logs(folder)[0]
    assert plot_datasheet.corner_of(log) == ("tt", 1.2, 27.0)
    points = plot_datasheet.read_rd_points(log)
    print(f"read {points}")
    assert points == [(0.3421, -98.5), (0.338, -101.2), (0.21, -45.0)]
    codes = plot_datasheet.read_codes(log)
    assert codes[0]["load_mid"] == 8.2
    assert codes[0]["drive_uw_50"] == 90.3
    assert codes[0]["swing_mv_10"] == 338.0


def test_reads_negres_at_no_swing(tmp_path):
    folder = run_folder(tmp_path, "ss_hot", "negres: reactance -300 ohm\nrneg_ohm = -199.3\n", "ss_hot")
    log = plot_datasheet.run_logs(folder)[0]
    assert plot_datasheet.read_rd_points(log) == [(0.0, -199.3)]


def test_pulling_known_answer():
    assert plot_datasheet.pulling_ppm(8.0) == pytest.approx(200.0)


@pytest.mark.parametrize("reader, text", [
    ("read_codes", DIPOLE_LOG.replace("8.2 pF at Rd", "8.2.1 pF at Rd")),
    ("read_codes", "dipole: code 0, running load eight pF\n"),
    ("read_codes", DIPOLE_LOG.replace("code 0, Rm 50 ohm", "code 7, Rm 50 ohm")),
    ("read_rd_points", "dipole: code 0, Im 1e-3 A, swing 0.3.4 V, Rd -98 ohm\n"),
    ("read_frequency", "freq_offset_ppm = \n"),
    ("read_noise", NOISE_LOG.splitlines()[0]),
])
def test_garbled_log_fails(tmp_path, reader, text):
    folder = run_folder(tmp_path, "tt", text)
    log = plot_datasheet.run_logs(folder)[0]
    with pytest.raises(plot_datasheet.RunError) as failure:
        getattr(plot_datasheet, reader)(log)
    print(failure.value)


def test_missing_folder_and_header_fail(tmp_path):
    with pytest.raises(plot_datasheet.RunError, match="no such run folder"):
        plot_datasheet.run_logs(tmp_path / "absent")
    (tmp_path / "empty").mkdir()
    with pytest.raises(plot_datasheet.RunError, match="no run.log"):
        plot_datasheet.run_logs(tmp_path / "empty")
    folder = run_folder(tmp_path, "bare", DIPOLE_LOG)
    (folder / "run.sp").write_text("* no header\n")
    with pytest.raises(plot_datasheet.RunError, match="header"):
        plot_datasheet.corner_of(folder / "run.log")


def test_writes_small_pngs(tmp_path):
    dipole = run_folder(tmp_path, "dipole/tt", DIPOLE_LOG)
    noise = run_folder(tmp_path, "noise/tt", NOISE_LOG)
    supply = [run_folder(tmp_path, f"xo/tt_{vdd}", f"freq_offset_ppm = {ppm}\n", vdd=vdd)
              for vdd, ppm in ((1.08, 101.0), (1.2, 100.0), (1.32, 99.5))]
    out = tmp_path / "doc"
    plot_datasheet.main(["--out", str(out), "--rd", str(dipole), "--codes", str(dipole),
                         "--supply"] + [str(folder) for folder in supply] + ["--noise", str(noise)])
    for name in ("rd_swing", "codes", "supply", "phase_noise"):
        size = (out / f"ducaro_{name}.png").stat().st_size
        assert 1000 < size < 80 * 1024


def test_main_fails_clearly_on_a_missing_folder(tmp_path, capsys):
    with pytest.raises(SystemExit) as failure:
        plot_datasheet.main(["--out", str(tmp_path), "--supply", str(tmp_path / "absent")])
    assert "no such run folder" in str(failure.value.code)


def model_folder(root, corner="tt", temp=27, **changes):
    fit = json.loads((CASES / "model_fit.json").read_text())
    fit.update(changes)
    folder = root / corner
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps(fit))
    (folder / "header.spice").write_text(f"* {corner}\n.temp {temp}\n.param vdd=1.2\n")
    return folder


def test_reads_the_model_fit(tmp_path):
    print("checking the fit's corner, temperature and large-signal law")
    folder = model_folder(tmp_path, temp=-40)
    fits = plot_datasheet.model_fits([tmp_path])
    assert [fit["corner"] for fit in fits] == ["tt"]
    assert fits[0]["celsius"] == -40.0
    model = plot_datasheet.large_signal(fits[0], 16, 50.0)
    assert model.loop_filter.rz == pytest.approx(4.0e6)
    assert plot_datasheet.balance_of(fits[0], 16, 50.0)["im"] == pytest.approx(1.9e-3)
    with pytest.raises(plot_datasheet.RunError, match="code 31"):
        plot_datasheet.large_signal(fits[0], 31, 50.0)
    plot_datasheet.main(["--out", str(tmp_path / "doc"), "--rd_model", str(tmp_path), "--start", str(tmp_path)])
    for name in ("rd_model", "start"):
        assert 1000 < (tmp_path / "doc" / f"ducaro_{name}.png").stat().st_size < 80 * 1024
    (folder / "model.json").write_text("{\"corner\": ")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.model_fits([tmp_path])


def test_fit_without_its_parts_fails(tmp_path):
    model_folder(tmp_path, start_up=None)
    fit = json.loads((tmp_path / "tt" / "model.json").read_text())
    del fit["start_up"]
    (tmp_path / "tt" / "model.json").write_text(json.dumps(fit))
    with pytest.raises(plot_datasheet.RunError, match="no start_up"):
        plot_datasheet.model_fits([tmp_path])
    (tmp_path / "tt" / "header.spice").write_text("* no temperature\n")
    with pytest.raises(plot_datasheet.RunError):
        plot_datasheet.model_fits([tmp_path])


def test_reads_settling_reports(tmp_path):
    folder = run_folder(tmp_path, "settling", "settling: 1 us, swing 290.4 mV, VCTRL 0.47 V\n"
                        "settling: 2 us, swing 288.4 mV, VCTRL 0.53 V\n")
    assert plot_datasheet.read_settling(folder / "run.log") == [(1.0, 290.4), (2.0, 288.4)]
    (folder / "run.log").write_text("settling: at rest VCTRL 0.73 V\n")
    with pytest.raises(plot_datasheet.RunError, match="no settling"):
        plot_datasheet.read_settling(folder / "run.log")
