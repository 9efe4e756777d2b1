"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).parents[1]))
from model import noise  # noqa: E402

C1_F = 4e-15
C0_F = 2e-12
SIZE_INCH = (6, 4)
DPI = 100

NUMBER = r"([-+0-9.eE]+)"
HEADER = re.compile(rf"^\* run at (\S+), {NUMBER} V, {NUMBER} C", re.MULTILINE)
DIPOLE_READ = re.compile(
    rf"^dipole: (?:code \d+, )?(?:crossing search, )?Im {NUMBER} A, swing {NUMBER} V, Rd {NUMBER} ohm",
    re.MULTILINE)
NEGRES = re.compile(rf"^rneg_ohm = {NUMBER}$", re.MULTILINE)
CODE_LOAD = re.compile(
    rf"^dipole: code (\d+), running load {NUMBER} pF at \S+ V and {NUMBER} pF at \S+ V "
    rf"besides C0, {NUMBER} pF at Rd -50 ohm", re.MULTILINE)
CODE_DRIVE = re.compile(rf"^dipole: code (\d+), Rm (\d+) ohm: swing {NUMBER} mV, drive {NUMBER} uW",
                        re.MULTILINE)
FREQ = re.compile(rf"^freq_offset_ppm = {NUMBER}$", re.MULTILINE)


class RunError(Exception):
    """A run folder that is missing or does not read"""


def run_logs(folder):
    """Every run.log under a run folder or a signoff --out folder"""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"{folder}: no such run folder")
    logs = sorted(folder.rglob("run.log"))
    if not logs:
        raise RunError(f"{folder}: no run.log under it")
    return logs


def number(text, log):
    try:
        return float(text)
    except ValueError:
        raise RunError(f"{log}: '{text}' is not a number") from None


def corner_of(log):
    """Process, supply and temperature from the deck's header beside the log"""
    deck = log.with_name("run.sp")
    if not deck.is_file():
        raise RunError(f"{log}: no run.sp beside it for the corner")
    found = HEADER.search(deck.read_text(errors="replace"))
    if not found:
        raise RunError(f"{deck}: no '* run at' header")
    return found.group(1), number(found.group(2), deck), number(found.group(3), deck)


def read_rd_points(log):
    """Swing in V and Rd in ohm of each dipole read, and negres at no swing"""
    text = log.read_text(errors="replace")
    points = [(number(swing, log), number(rd, log)) for _, swing, rd in DIPOLE_READ.findall(text)]
    points += [(0.0, number(rd, log)) for rd in NEGRES.findall(text)]
    if not points:
        raise RunError(f"{log}: no dipole read or rneg_ohm line")
    return points


def read_codes(log):
    """Running load in pF for each code, and its drive in uW at Rm 10 and 50 ohm where printed"""
    text = log.read_text(errors="replace")
    codes = {}
    for code, low, high, mid in CODE_LOAD.findall(text):
        codes[int(code)] = {"load_low": number(low, log), "load_high": number(high, log),
                            "load_mid": number(mid, log)}
    if not codes:
        raise RunError(f"{log}: no running load line")
    for code, rm, swing, drive in CODE_DRIVE.findall(text):
        if int(code) not in codes:
            raise RunError(f"{log}: code {code} has a drive but no running load")
        codes[int(code)][f"swing_mv_{rm}"] = number(swing, log)
        codes[int(code)][f"drive_uw_{rm}"] = number(drive, log)
    return codes


def read_frequency(log):
    """freq_offset_ppm of one xo run"""
    found = FREQ.findall(log.read_text(errors="replace"))
    if not found:
        raise RunError(f"{log}: no freq_offset_ppm line")
    return number(found[-1], log)


def read_noise(log):
    """Bench readings and the floor of one noise run"""
    text = log.read_text(errors="replace")
    try:
        found = noise.readings(text)
    except ValueError as error:
        raise RunError(f"{log}: {error}") from None
    return found


def pulling_ppm(load_pf):
    """Pulling above series resonance, C1 / (2 (C0 + CL))"""
    return 1e6 * C1_F / (2 * (C0_F + load_pf * 1e-12))


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    size_kb = Path(path).stat().st_size / 1024
    print(f"plot_datasheet: wrote {path}, {size_kb:.0f} kB")
    if size_kb > 80:
        raise RunError(f"{path} is {size_kb:.0f} kB, above 80 kB")


def plot_rd(folders, out):
    fig, axis = plt.subplots(figsize=SIZE_INCH)
    by_corner = {}
    for folder in folders:
        for log in run_logs(folder):
            process, vdd, temp_c = corner_of(log)
            label = f"{process}, {vdd:g} V, {temp_c:g} C"
            by_corner.setdefault(label, []).extend(read_rd_points(log))
    for label, points in sorted(by_corner.items()):
        points.sort()
        axis.plot([1e3 * swing for swing, _ in points], [rd for _, rd in points], "o",
                  markersize=3, label=label)
    for rm in (10, 50):
        axis.axhline(-rm, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("Swing at XI (mV peak)")
    axis.set_ylabel("Rd (ohm)")
    axis.set_title("Rd against swing, negres at 0 mV, dipole at both VCTRL ends")
    axis.legend(fontsize=8)
    save(fig, out / "ducaro_rd_swing.png")


def plot_codes(folders, out):
    codes = {}
    for folder in folders:
        for log in run_logs(folder):
            codes.update(read_codes(log))
    order = sorted(codes)
    fig, load_axis = plt.subplots(figsize=SIZE_INCH)
    load_axis.plot(order, [codes[code]["load_mid"] for code in order], "o-", markersize=3,
                   label="running load at Rd -50 ohm")
    load_axis.set_xlabel("Load code")
    load_axis.set_ylabel("Running load besides C0 (pF)")
    pull_axis = load_axis.twinx()
    pull_axis.plot(order, [pulling_ppm(codes[code]["load_mid"]) for code in order], "s--",
                   color="tab:red", markersize=3, label="pulling")
    pull_axis.set_ylabel("Pulling above series resonance (ppm)")
    load_axis.set_title("Running load and frequency against code, tt")
    lines = load_axis.get_lines() + pull_axis.get_lines()
    load_axis.legend(lines, [line.get_label() for line in lines], fontsize=8, loc="upper center")
    save(fig, out / "ducaro_codes.png")


def plot_supply(folders, out):
    points = []
    for folder in folders:
        for log in run_logs(folder):
            points.append((corner_of(log)[1], read_frequency(log)))
    points.sort()
    fig, axis = plt.subplots(figsize=SIZE_INCH)
    axis.plot([vdd for vdd, _ in points], [ppm for _, ppm in points], "o-")
    axis.set_xlabel("VDD (V)")
    axis.set_ylabel("Frequency offset (ppm)")
    axis.set_title("Frequency against supply, xo at tt, code 16, Rm 50 ohm")
    save(fig, out / "ducaro_supply.png")


def plot_noise(folders, out):
    offsets = [10 ** (2 + step / 10) for step in range(51)]
    fig, axis = plt.subplots(figsize=SIZE_INCH)
    for folder in folders:
        for log in run_logs(folder):
            process, vdd, temp_c = corner_of(log)
            found = read_noise(log)
            _, factor, power, q_loaded, frequency = noise.floor_estimate(found, temp_c)
            temp_k = temp_c + 273.15
            curve = [noise.leeson_dbc(offset, frequency, q_loaded, factor, power, temp_k)
                     for offset in offsets]
            axis.semilogx(offsets, curve, label=f"{process}, {vdd:g} V, {temp_c:g} C")
    axis.axvline(noise.OFFSET_HZ, color="grey", linewidth=0.8, linestyle="--")
    axis.axhline(-145, color="grey", linewidth=0.8, linestyle=":")
    axis.set_xlabel("Offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title("Leeson estimate from .noise, no flicker corner")
    axis.legend(fontsize=8)
    save(fig, out / "ducaro_phase_noise.png")


# The model's loop step or Bode plot and its start-up join this table as
# readers of the model bench's run folders.
PLOTS = {
    "rd": plot_rd,
    "codes": plot_codes,
    "supply": plot_supply,
    "noise": plot_noise,
}


def main(argv):
    parser = argparse.ArgumentParser(description="Datasheet plots from run folders")
    parser.add_argument("--out", default="doc", help="folder for the PNGs")
    for name in PLOTS:
        parser.add_argument(f"--{name}", nargs="+", default=[], metavar="FOLDER")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    chosen = [(name, getattr(args, name)) for name in PLOTS if getattr(args, name)]
    if not chosen:
        parser.error("give run folders for at least one plot")
    try:
        for name, folders in chosen:
            print(f"plot_datasheet: {name} from {', '.join(folders)}")
            PLOTS[name](folders, out)
    except RunError as error:
        sys.exit(f"plot_datasheet: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
