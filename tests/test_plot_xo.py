"""Wave file reading of the xo plot."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import plot_xo  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_reads_three_signals():
    time, xi, xo, clk = plot_xo.load(CASES / "wave_good.txt")
    assert len(time) == 800
    assert xi.max() == pytest.approx(0.9, abs=1e-3)
    assert xo.min() == pytest.approx(0.3, abs=1e-3)
    assert set(clk) <= {0.0, 1.2}


def test_writes_png(tmp_path):
    png = tmp_path / "xo.png"
    plot_xo.main(CASES / "wave_good.txt", png)
    assert png.stat().st_size > 1000


@pytest.mark.parametrize("name", ["wave_short_columns.txt", "wave_garbled.txt", "no_such_file.txt"])
def test_bad_wave_fails(name):
    with pytest.raises((SystemExit, ValueError, OSError)):
        plot_xo.load(CASES / name)
