"""Wave reading and pulse figures of the running write."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import running_write  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_known_stop_and_restart():
    # CLK stops at 60 ns, 2.5 ns early, so its last pulse is 10 ns high
    wave = running_write.read_wave(CASES / "running_write_known.txt")
    assert len(wave["time"]) == 321
    row = running_write.analyse(wave, 1.2, [("known", 52e-9)])[0]
    assert row["ready_drop_ns"] == pytest.approx(3.0, abs=0.5)
    assert row["ready_back_us"] == pytest.approx(0.095, abs=1e-3)
    assert row["clk_stop_us"] == pytest.approx(0.060, abs=1e-3)
    assert row["clk_restart_us"] == pytest.approx(0.100, abs=1e-3)
    assert row["clk_edges_while_stopped"] == 0
    assert row["stop_high_ns"] == pytest.approx(10.0, abs=0.5)
    assert row["start_high_ns"] == pytest.approx(12.5, abs=0.5)
    assert row["swing_before_mv"] == pytest.approx(300, abs=2)


def test_crossing_directions():
    edges = running_write.crossings([0, 1, 2, 3], [0, 1, 1, 0], 0.5)
    assert edges == [(0.5, 1), (2.5, -1)]


@pytest.mark.parametrize("name", ["running_write_garbled.txt", "no_such_file.txt"])
def test_bad_wave_fails(name):
    with pytest.raises((ValueError, OSError)):
        running_write.read_wave(CASES / name)
