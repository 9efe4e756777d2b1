"""Ducaro control flow"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import logic_bench

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "ihp-sg13g2/ducaro_ctrl/base"
CORNERS = ("slow", "fast")
PORT_WIRE_LIMIT_NS = 0.01
SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$", re.MULTILINE)
CORNER = re.compile(r"^Corner: (\w+)\s*$", re.MULTILINE)
RULE = re.compile(r"^=+\s*$", re.MULTILINE)


def report_sections(text):
    """Split the finish report into its sections by their titles."""
    sections = {}
    for block in RULE.split(text):
        lines = block.strip().splitlines()
        if len(lines) >= 2 and lines[1].startswith("---"):
            sections[lines[0].strip()] = "\n".join(lines[2:])
    return sections


def worst_slacks(report):
    """Worst setup and hold slack in the finish report, and the corners that it names."""
    sections = report_sections(report)
    slacks = {}
    corners = set()
    for kind, title in (("setup", "finish report_checks -path_delay max"), ("hold", "finish report_checks -path_delay min")):
        section = sections.get(title)
        if section is None:
            raise ValueError(f"the finish report has no '{title}' section")
        values = [float(value) for value, _ in SLACK.findall(section)]
        if not values:
            raise ValueError(f"no slack in the finish report's '{title}' section")
        slacks[kind] = min(values)
        corners.update(CORNER.findall(section))
    return slacks, corners


def route_violations(drc_report):
    """Count the violations that the detailed router left."""
    return drc_report.count("violation type:")


def read_metric(path, key):
    metrics = json.loads(path.read_text())
    if key not in metrics:
        raise ValueError(f"{key} missing from {path}")
    return float(metrics[key])


def figures(work):
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    violations = route_violations((reports / "5_route_drc.rpt").read_text())
    counted = read_metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if counted != violations:
        raise ValueError(f"the router counted {counted:.0f} violations and its report lists {violations}")
    setup = read_metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold = read_metric(logs / "6_report.json", "finish__timing__hold__ws")
    slacks, corners = worst_slacks((reports / "6_finish.rpt").read_text())
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise ValueError(f"the finish report names no path at the {', '.join(missing)} corner")
    for kind, metric in (("setup", setup), ("hold", hold)):
        if abs(slacks[kind] - metric) > 0.006:
            raise ValueError(f"{kind} slack {metric} in the metrics against {slacks[kind]} in the report")
    return violations, setup, hold


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="the flow's work folder (default: $SIGNOFF_DIR/orfs or build/flow)")
    parser.add_argument("--cores", default=os.environ.get("FLOW_CORES", "1"), help="cores for the flow")
    parser.add_argument("--reuse", action="store_true", help="read the last run's reports without running")
    args = parser.parse_args()
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    default = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
    work = Path(args.work or default).resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

    # Run the stock flow from a clean folder
    if not args.reuse:
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / folder / DESIGN, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)
        log = work / "flow.log"
        command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                   f"NUM_CORES={args.cores}"]
        print("running " + " ".join(command) + f" > {log}", flush=True)
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, timeout=1800)
        if result.returncode != 0:
            print("".join(log.read_text().splitlines(keepends=True)[-30:]))
            raise RuntimeError(f"the flow failed with exit code {result.returncode}, see {log}")
        print("flow finished", flush=True)

    violations, setup, hold = figures(work)
    results = work / "results" / DESIGN
    print(f"routed GDS: {results / '6_final.gds'}")

    # Run the logic bench on the routed netlist with its extracted wires
    bench = work / "routed_bench"
    bench.mkdir(exist_ok=True)
    cells = logic_bench.write_cells(bench)
    runs = logic_bench.gate_level(results / "6_final.v", bench, cells, "routed", spef=results / "6_final.spef",
                                  sdc=results / "6_final.sdc", port_wire_limit_ns=PORT_WIRE_LIMIT_NS)
    failures, unknowns, pulse = logic_bench.summary(runs)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"routed_failures = {failures:.0f}")
    print(f"routed_reset_unknowns = {unknowns:.0f}")
    print(f"routed_clk_pulse_min_pct = {pulse:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow failed: {error}")
        sys.exit(1)
