"""Running write on the whole circuit"""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD_NS = 25.0
FIRST_CODE = 16
NEXT_CODE = 15
RESET = "reset\nsave xi xo xxtal.m2 clk ready vdd"
LONG_RUN = "tran 62.5p 10u 0 62.5p\n"
WRITE_US = 10.2
REQUALIFY_US = 7.0
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
WAVE_COLUMNS = ["time", "xi", "clk", "ready", "amp_ok"]

WRITES = """* Write code {next_code} at {write2_us} us and code {first_code} at {write3_us} us, after the xo figures' window
alterparam next4={n4}
alterparam next3={n3}
alterparam next2={n2}
alterparam next1={n1}
alterparam next0={n0}
alterparam next_at={next_at}n
alterparam write2={write2}n
alterparam back_at={back_at}n
alterparam write3={write3}n
"""

WAVE = """set wr_singlescale
set wr_vecnames
wrdata running_write_wave.txt v(xi) v(clk) v(ready) v(xd.amp_ok)
echo "running_write: done"
"""


def read_figures(text):
    """Read 'name = number' lines, the last of each name."""
    figures = {}
    for name, value in FIGURE_LINE.findall(text):
        try:
            figures[name] = float(value)
        except ValueError:
            continue
    return figures


def read_wave(path):
    """Read the columns that wrdata wrote, with their names on the first line."""
    lines = Path(path).read_text().splitlines()
    if not lines:
        raise ValueError(f"{path} is empty")
    names = lines[0].split()
    if len(names) != len(WAVE_COLUMNS):
        raise ValueError(f"{path}: {len(names)} columns, expected {len(WAVE_COLUMNS)}")
    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path} line {number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise ValueError(f"{path} line {number}: {error}") from error
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise ValueError(f"{path} has no samples")
    return dict(zip(WAVE_COLUMNS, columns))


def crossings(time, values, level):
    """Times where values cross level, each with +1 for a rise and -1 for a fall."""
    found = []
    for k in range(1, len(time)):
        below, above = values[k - 1] < level, values[k] < level
        if below != above:
            share = (level - values[k - 1]) / (values[k] - values[k - 1])
            found.append((time[k - 1] + share * (time[k] - time[k - 1]), 1 if below else -1))
    return found


def pulses_near(edges, start, stop):
    """Shortest high and low times between edges that fall inside a window, in ns."""
    inside = [edge for edge in edges if start <= edge[0] <= stop]
    high = [b[0] - a[0] for a, b in zip(inside, inside[1:]) if a[1] > 0 > b[1]]
    low = [b[0] - a[0] for a, b in zip(inside, inside[1:]) if a[1] < 0 < b[1]]
    return (min(high) * 1e9 if high else None, min(low) * 1e9 if low else None)


def first_after(edges, direction, after):
    for when, sense in edges:
        if sense == direction and when > after:
            return when
    return None


def last_before(edges, direction, before):
    found = None
    for when, sense in edges:
        if when >= before:
            break
        if sense == direction:
            found = when
    return found


def swing_at(wave, end, window=250e-9):
    """Half the peak-to-peak XI over the window that ends at end."""
    values = [v for t, v in zip(wave["time"], wave["xi"]) if end - window <= t <= end]
    if not values:
        raise ValueError(f"no XI samples before {end * 1e6:.2f} us")
    return (max(values) - min(values)) / 2


def analyse(wave, vdd, writes):
    """Figures around each running write."""
    half = vdd / 2
    clk = crossings(wave["time"], wave["clk"], half)
    ready = crossings(wave["time"], wave["ready"], half)
    amp_ok = crossings(wave["time"], wave["amp_ok"], half)
    report = []
    for label, write in writes:
        drop = first_after(ready, -1, write)
        if drop is None:
            raise ValueError(f"READY did not drop after the write at {write * 1e6:.3f} us")
        back = first_after(ready, 1, drop)
        if back is None:
            raise ValueError(f"READY did not return after the write at {write * 1e6:.3f} us")
        stop = last_before(clk, -1, min(drop + 3 * PERIOD_NS * 1e-9, back))
        restart = first_after(clk, 1, back)
        if stop is None or restart is None:
            raise ValueError(f"no CLK stop or restart around the write at {write * 1e6:.3f} us")
        gap = [edge for edge in clk if stop < edge[0] < restart]
        stop_high, stop_low = pulses_near(clk, write - 200e-9, stop)
        start_high, start_low = pulses_near(clk, restart, restart + 200e-9)
        amp_ok_drops = [edge for edge in amp_ok if edge[1] < 0 and write < edge[0] < back]
        report.append({
            "label": label,
            "write_us": write * 1e6,
            "ready_drop_ns": (drop - write) * 1e9,
            "ready_back_us": back * 1e6,
            "requalify_cycles": (back - write) * 1e9 / PERIOD_NS,
            "clk_stop_us": stop * 1e6,
            "clk_restart_us": restart * 1e6,
            "clk_edges_while_stopped": len(gap),
            "stop_high_ns": stop_high,
            "stop_low_ns": stop_low,
            "start_high_ns": start_high,
            "start_low_ns": start_low,
            "swing_before_mv": swing_at(wave, write) * 1e3,
            "swing_at_ready_mv": swing_at(wave, back) * 1e3,
            "amp_ok_drops": len(amp_ok_drops),
        })
    return report


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


def build_deck(source, out):
    """Extend the xo deck's long run past its figures' window with two writes.

    The writes go in before the one reset that loads the logic, since Icarus
    runs once in an ngspice process, and the wave is written before the xo
    figures, so that a failed xo figure does not lose it.
    """
    text = (source / "run.sp").read_text()
    if text.count(RESET) != 1 or text.count(LONG_RUN) != 1:
        raise ValueError(f"{source / 'run.sp'} does not reset once before one 10 us run")
    write2 = round(WRITE_US * 1e3)
    write3 = write2 + round(REQUALIFY_US * 1e3)
    stop = write3 + round(REQUALIFY_US * 1e3)
    bits = code_bits(NEXT_CODE)
    writes = WRITES.format(
        next_code=NEXT_CODE, first_code=FIRST_CODE, n4=bits[4], n3=bits[3], n2=bits[2], n1=bits[1],
        n0=bits[0], next_at=write2 - 100, write2=write2, back_at=write3 - 100, write3=write3,
        write2_us=write2 / 1e3, write3_us=write3 / 1e3)
    text = text.replace(RESET, writes + RESET)
    text = text.replace(LONG_RUN, f"tran 62.5p {stop}n 0 62.5p\n" + WAVE)
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.sp").write_text(text)
    shutil.copy(source / "cells.spice", out / "cells.spice")
    for link in source.glob("cosim*"):
        target = out / link.name
        if target.is_symlink() or target.exists():
            target.unlink()
        target.symlink_to(os.path.realpath(link))
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    shutil.copy(spiceinit, out / ".spiceinit")
    with open(out / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    print(f"running_write: the xo deck runs {stop / 1e3} us, writes at {write2 / 1e3} and {write3 / 1e3} us",
          flush=True)
    return [("16 to 15", write2 * 1e-9), ("15 to 16", write3 * 1e-9)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--source", help="the run folder of an xo run at this corner, whose deck is reused")
    args = parser.parse_args()
    out = ROOT / "build" / "running_write" / args.corner
    if args.source:
        source = Path(args.source).resolve()
    else:
        # Let signoff write the corner's xo deck, then stop it once the deck is there
        print(f"running_write {args.corner}: writing the xo deck", flush=True)
        source = out / "source" / "spec" / "xo" / args.corner
        shutil.rmtree(out / "source", ignore_errors=True)
        deck = subprocess.Popen(["signoff", "sim", "signoff/ducaro.toml", "xo", "--corner", args.corner,
                                 "--samples", "0", "-j", "1", "--out", str(out / "source")], cwd=ROOT,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, start_new_session=True)
        for _ in range(600):
            if (source / "run.sp").exists() and (source / "run.log").exists():
                break
            if deck.poll() is not None:
                break
            time.sleep(1)
        if deck.poll() is None:
            os.killpg(deck.pid, signal.SIGTERM)
            deck.wait()
    if not (source / "run.sp").exists():
        sys.exit(f"running_write {args.corner}: no xo deck in {source}")
    vdd = float(re.search(r"^\.param vdd=(\S+)", (source / "run.sp").read_text(), re.MULTILINE).group(1))
    writes = build_deck(source, out / "run")
    print(f"running_write {args.corner}: ngspice on one thread, about 50 minutes", flush=True)
    with open(out / "run" / "run.log", "w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out / "run", stdout=handle,
                                stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2"))
    log = (out / "run" / "run.log").read_text(errors="replace")
    if "running_write: done" not in log:
        sys.exit(f"running_write {args.corner}: ngspice failed, see {out / 'run' / 'run.log'}")
    for line in log.splitlines():
        if re.match(r"^(xo: |\w+ = \S+$)", line):
            print(f"running_write {args.corner}: {line}", flush=True)
    print(f"running_write {args.corner}: ngspice returned {result.returncode}", flush=True)
    wave = read_wave(out / "run" / "running_write_wave.txt")
    for row in analyse(wave, vdd, writes):
        print(f"running_write {args.corner}: write {row['label']} at {row['write_us']:.3f} us", flush=True)
        for name, value in row.items():
            if name in ("label", "write_us"):
                continue
            shown = "none" if value is None else f"{value:.4g}"
            print(f"  {name} = {shown}", flush=True)


if __name__ == "__main__":
    main()
