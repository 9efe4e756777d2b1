"""Core-minute table of a sign-off run tree."""

import argparse
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path


class CostError(Exception):
    pass


@dataclass
class Run:
    config: str
    section: str
    item: str
    path: Path
    minutes: float


# A run is a tool's command line, NAME.log.cmd, with its log NAME.log beside
# it. A run whose folder also holds a folder NAME (a fault's inner sign-off
# run) is a wrapper: its inner runs are counted, and it is not, so that no
# minute counts twice.
def find_runs(root):
    root = Path(root)
    if not root.is_dir():
        raise CostError(f"{root} is not a folder")
    for deck in sorted(root.rglob("run.sp")):
        if not (deck.parent / "run.log.cmd").is_file():
            raise CostError(f"{deck} has no command line, so its run was never started or was lost")
    runs = []
    for command in sorted(root.rglob("*.log.cmd")):
        stem = command.name[: -len(".log.cmd")]
        if (command.parent / stem).is_dir():
            continue
        runs.append(read_run(root, command, stem))
    if not runs:
        raise CostError(f"no runs under {root}")
    return runs


# Time a run from its deck (or its command line, where it has no deck) to
# the last write of its log
def read_run(root, command, stem):
    log = command.parent / f"{stem}.log"
    if not log.is_file():
        raise CostError(f"{command} has no log {log.name}")
    deck = command.parent / f"{stem}.sp"
    start = command.stat().st_mtime
    if deck.is_file():
        start = min(start, deck.stat().st_mtime)
    end = log.stat().st_mtime
    if end < start:
        raise CostError(f"{log} was last written before its run started")
    parts = command.relative_to(root).parts
    if len(parts) < 3:
        raise CostError(f"{command} lies outside a configuration's section")
    config, section = parts[0], parts[1]
    item = parts[2] if len(parts) > 3 else stem
    return Run(config, section, item, command.parent, (end - start) / 60)


def table(runs):
    groups = defaultdict(list)
    for run in runs:
        groups[(run.config, run.section, run.item)].append(run.minutes)
    rows = []
    for key in sorted(groups):
        minutes = groups[key]
        rows.append((*key, len(minutes), max(minutes), sum(minutes)))
    return rows


def report(runs, budget, longest_allowed):
    rows = table(runs)
    lines = ["| configuration | section | bench or item | runs | longest, min | sum, min |", "|---|---|---|---|---|---|"]
    for config, section, item, count, longest, total in rows:
        lines.append(f"| {config} | {section} | {item} | {count} | {longest:.2f} | {total:.2f} |")
    per_config = defaultdict(float)
    for run in runs:
        per_config[run.config] += run.minutes
    for config in sorted(per_config):
        lines.append(f"| {config} | all | all | | | {per_config[config]:.2f} |")
    total = sum(run.minutes for run in runs)
    slowest = max(runs, key=lambda run: run.minutes)
    lines.append("")
    lines.append(f"total: {total:.1f} core-minutes in {len(runs)} runs (budget {budget:g})")
    lines.append(f"longest run: {slowest.minutes:.2f} min, {slowest.path} (limit {longest_allowed:g})")
    over = [run for run in runs if run.minutes > longest_allowed]
    for run in over:
        lines.append(f"over {longest_allowed:g} min: {run.minutes:.2f} min, {run.path}")
    within = total <= budget and not over
    lines.append("within budget" if within else "over budget")
    return "\n".join(lines), within


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff")
    parser.add_argument("--budget", type=float, default=180, help="core-minutes for the whole run")
    parser.add_argument("--longest", type=float, default=8, help="minutes for any one run")
    args = parser.parse_args(argv)
    try:
        runs = find_runs(args.root)
    except (CostError, OSError) as error:
        print(f"ci_cost: {error}", file=sys.stderr)
        return 2
    text, _ = report(runs, args.budget, args.longest)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
