"""Core-minute table of a made-up run tree."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "tools"))
import ci_cost  # noqa: E402

T0 = 1_800_000_000


# Write one run: its command line and deck at the start, its log at the end
def make_run(folder, start_min, end_min, stem="run", deck=True, log=True):
    folder.mkdir(parents=True, exist_ok=True)
    command = folder / f"{stem}.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (T0 + 60 * start_min + 1, T0 + 60 * start_min + 1))
    if deck:
        sp = folder / f"{stem}.sp"
        sp.write_text("* deck\n")
        os.utime(sp, (T0 + 60 * start_min, T0 + 60 * start_min))
    if log:
        run_log = folder / f"{stem}.log"
        run_log.write_text("done\n")
        os.utime(run_log, (T0 + 60 * end_min, T0 + 60 * end_min))


@pytest.fixture
def tree(tmp_path):
    root = tmp_path / "signoff"
    make_run(root / "ducaro/spec/xo/tt", 0, 5)
    make_run(root / "ducaro/spec/xo/ff_hot", 1, 4)
    make_run(root / "ducaro/spec/balance/tt_sample_1", 0, 2)
    make_run(root / "ducaro/spec/balance/tt_sample_2", 2, 9)
    make_run(root / "ducaro/faults/filter_zero", 10, 30, deck=False)
    make_run(root / "ducaro/faults/filter_zero/run/spec/model/tt", 11, 14)
    make_run(root / "ducaro/faults/filter_zero", 9, 10, stem="build", deck=False)
    make_run(root / "ducaro_amp/drc", 0, 0.5, stem="front", deck=False)
    return root


def test_sums_and_longest(tree):
    rows = {(row[0], row[1], row[2]): row[3:] for row in ci_cost.table(ci_cost.find_runs(tree))}
    assert rows[("ducaro", "spec", "xo")] == (2, pytest.approx(5, abs=0.01), pytest.approx(8, abs=0.01))
    assert rows[("ducaro", "spec", "balance")] == (2, pytest.approx(7, abs=0.01), pytest.approx(9, abs=0.01))
    assert rows[("ducaro_amp", "drc", "front")][2] == pytest.approx(0.5 - 1 / 60, abs=0.01)


def test_fault_wrapper_counts_once(tree):
    rows = {(row[0], row[1], row[2]): row[3:] for row in ci_cost.table(ci_cost.find_runs(tree))}
    count, longest, total = rows[("ducaro", "faults", "filter_zero")]
    assert count == 2
    assert total == pytest.approx(3 + 1 - 1 / 60, abs=0.01)


def test_total_and_budget(tree):
    runs = ci_cost.find_runs(tree)
    text, within = ci_cost.report(runs, budget=20, longest_allowed=8)
    total = sum(run.minutes for run in runs)
    assert total == pytest.approx(8 + 9 + 4 - 1 / 60 + 0.5 - 1 / 60, abs=0.02)
    assert not within
    assert "over 8 min" not in text
    _, within = ci_cost.report(runs, budget=30, longest_allowed=8)
    assert within
    text, within = ci_cost.report(runs, budget=30, longest_allowed=6)
    assert not within
    assert "over 6 min: 7.00 min" in text


def test_missing_log_fails(tree):
    make_run(tree / "ducaro/spec/dipole/tt", 0, 3, log=False)
    with pytest.raises(ci_cost.CostError, match="no log"):
        ci_cost.find_runs(tree)
    assert ci_cost.main([str(tree)]) == 2


def test_log_before_start_fails(tree):
    make_run(tree / "ducaro/spec/dipole/tt", 5, 1)
    with pytest.raises(ci_cost.CostError, match="before its run started"):
        ci_cost.find_runs(tree)


def test_empty_or_missing_tree_fails(tmp_path):
    with pytest.raises(ci_cost.CostError):
        ci_cost.find_runs(tmp_path / "none")
    (tmp_path / "empty").mkdir()
    with pytest.raises(ci_cost.CostError, match="no runs"):
        ci_cost.find_runs(tmp_path / "empty")


def test_prints_table(tree, capsys):
    assert ci_cost.main([str(tree)]) == 0
    out = capsys.readouterr().out
    assert "| ducaro | spec | xo | 2 | 5.00 | 8.00 |" in out
    assert "total: 21.5 core-minutes in 7 runs" in out


def test_deck_without_run_fails(tree):
    folder = tree / "ducaro/spec/dipole/ss_cold"
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    with pytest.raises(ci_cost.CostError, match="no command line"):
        ci_cost.find_runs(tree)
