"""Known answers of the flow script's readers."""

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import flow  # noqa: E402


def test_worst_slacks_of_each_kind():
    slacks, corners = flow.worst_slacks((CASES / "finish_known.rpt").read_text())
    print(f"read {slacks} at {sorted(corners)}")
    assert slacks == {"setup": 11.61, "hold": -0.02}
    assert corners == {"slow", "fast"}


def test_garbled_finish_report_is_refused():
    text = (CASES / "finish_known.rpt").read_text()
    with pytest.raises(ValueError):
        flow.worst_slacks(text.replace("finish report_checks -path_delay max", "finish report_checks max"))
    with pytest.raises(ValueError):
        flow.worst_slacks(text.replace("slack (MET)", "slack").replace("slack (VIOLATED)", "slack"))


def test_route_violations_are_counted():
    assert flow.route_violations((CASES / "route_drc_known.rpt").read_text()) == 2
    assert flow.route_violations("") == 0


def make_work(tmp_path, drc_errors, setup, hold):
    logs = tmp_path / "logs" / flow.DESIGN
    reports = tmp_path / "reports" / flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route_drc_known.rpt", reports / "5_route_drc.rpt")
    shutil.copy(CASES / "finish_known.rpt", reports / "6_finish.rpt")
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": drc_errors}))
    (logs / "6_report.json").write_text(
        json.dumps({"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))
    return tmp_path


def test_figures_agree_with_the_metrics(tmp_path):
    work = make_work(tmp_path, 2, 11.6137, -0.0212)
    assert flow.figures(work) == (2, 11.6137, -0.0212)


def test_figures_that_disagree_are_refused(tmp_path):
    with pytest.raises(ValueError):
        flow.figures(make_work(tmp_path / "count", 0, 11.6137, -0.0212))
    with pytest.raises(ValueError):
        flow.figures(make_work(tmp_path / "setup", 2, 9.5, -0.0212))
    work = make_work(tmp_path / "missing", 2, 11.6137, -0.0212)
    (work / "logs" / flow.DESIGN / "6_report.json").write_text("{}")
    with pytest.raises(ValueError):
        flow.figures(work)


def test_a_missing_corner_is_refused(tmp_path):
    work = make_work(tmp_path, 2, 11.6137, -0.0212)
    report = work / "reports" / flow.DESIGN / "6_finish.rpt"
    report.write_text(report.read_text().replace("Corner: fast", "Corner: typ"))
    with pytest.raises(ValueError):
        flow.figures(work)
